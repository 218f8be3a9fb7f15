import pytest

from measure.bands import BandError, nearest, summarize


def test_summary_of_known_bands():
    spans = {0: (0.60, 0.76), 1: (0.70, 0.85), 2: (0.80, 0.96)}
    summary = summarize(spans)
    assert summary["f_min_ghz"] == pytest.approx(0.60)
    assert summary["f_max_ghz"] == pytest.approx(0.96)
    # overlaps are 60 and 50 MHz, so the worst is 50
    assert summary["overlap_min_mhz"] == pytest.approx(50.0)


@pytest.mark.parametrize("first, second", [((0.70, 0.85), (0.86, 0.99)),
                                           ((0.85, 0.70), (0.99, 0.86))])
def test_gap_reads_negative_in_either_vtune_order(first, second):
    summary = summarize({3: first, 4: second})
    assert summary["overlap_min_mhz"] == pytest.approx(-10.0)


@pytest.mark.parametrize("spans", [{0: (0.60, 0.70), 1: (0.69, 0.80), 2: (0.75, 0.90)},
                                   {0: (0.60, 0.70), 1: (0.65, 0.80), 2: (0.79, 0.90)}])
def test_worst_overlap_is_found_wherever_it_sits(spans):
    assert summarize(spans)["overlap_min_mhz"] == pytest.approx(10.0)


def test_nearest_code_in_both_orders():
    assert nearest({2: 0.97, 3: 1.05}) == 2
    assert nearest({2: 0.93, 3: 1.02}) == 3
    assert nearest({3: 1.02, 2: 0.93}) == 3
    assert nearest({2: 0.95, 3: 1.05}) == 2


@pytest.mark.parametrize("spans", [{}, {0: (0.6, 0.7)}, {0: (0.6, 0.7), 2: (0.8, 0.9)}])
def test_bad_band_data_fails(spans):
    with pytest.raises(BandError):
        summarize(spans)


def test_empty_search_fails():
    with pytest.raises(BandError):
        nearest({})
