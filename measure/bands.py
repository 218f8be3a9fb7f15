"""Band summary: span ends, least overlap of adjacent codes, code nearest a target."""


class BandError(ValueError):
    """Band data that cannot be summarised."""


def span(first, second):
    """Ordered (low, high) of the two VTUNE ends, in whichever order they come."""
    return (min(first, second), max(first, second))


def summarize(spans):
    """spans: {code: (f_a, f_b)} in GHz. Returns f_min, f_max and the least overlap in MHz."""
    if len(spans) < 2:
        raise BandError(f"need at least two codes, got {len(spans)}")
    codes = sorted(spans)
    if codes != list(range(codes[0], codes[0] + len(codes))):
        raise BandError(f"codes are not consecutive: {codes}")
    ordered = {code: span(*spans[code]) for code in codes}
    f_min = min(low for low, _ in ordered.values())
    f_max = max(high for _, high in ordered.values())
    overlaps = []
    for code in codes[:-1]:
        low_a, high_a = ordered[code]
        low_b, high_b = ordered[code + 1]
        overlaps.append(min(high_a, high_b) - max(low_a, low_b))
    return {"f_min_ghz": f_min, "f_max_ghz": f_max,
            "overlap_min_mhz": 1e3 * min(overlaps)}


def nearest(frequencies, target=1.0):
    """The code whose frequency lies nearest the target; a tie goes to the lower code."""
    if not frequencies:
        raise BandError("no frequencies to search")
    return min(sorted(frequencies), key=lambda code: abs(frequencies[code] - target))
