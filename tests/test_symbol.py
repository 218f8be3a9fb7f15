"""The macro's xschem symbol against the port list of spice/vco_top.spice."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def symbol_pins(path):
    return re.findall(r"^B 5 .*\{name=(\w+) dir=\w+\}", path.read_text(), re.MULTILINE)


def subckt_ports(path, name):
    text = path.read_text().replace("\n+", " ")
    match = re.search(rf"^\.subckt {name} (.*)$", text, re.MULTILINE)
    assert match, f"no .subckt {name} in {path}"
    return match.group(1).split()


def test_symbol_pins_in_port_order():
    # xschem's @pinlist follows the order of the pin boxes in the symbol
    pins = symbol_pins(ROOT / "xschem" / "vco_top.sym")
    assert pins == subckt_ports(ROOT / "spice" / "vco_top.spice", "vco_top")


def test_swapped_pins_are_caught(tmp_path):
    text = (ROOT / "xschem" / "vco_top.sym").read_text()
    swapped = text.replace("name=OUTP ", "name=TEMP ").replace("name=OUTN ", "name=OUTP ") \
        .replace("name=TEMP ", "name=OUTN ")
    copy = tmp_path / "vco_top.sym"
    copy.write_text(swapped)
    assert symbol_pins(copy) != subckt_ports(ROOT / "spice" / "vco_top.spice", "vco_top")
