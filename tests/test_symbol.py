import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INPUTS = {"inp", "inn", "clk", "pd", "iref", "vcm"}
SUPPLIES = {"vdd", "vss"}


def subcircuit_ports(name):
    text = (ROOT / "circuits" / "neesa.spice").read_text()
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    assert match, f"no subcircuit {name}"
    return match.group(1).split()


def symbol_pins():
    text = (ROOT / "circuits" / "neesa.sym").read_text()
    return re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\S+) dir=(\S+)\}$", text, re.M)


def test_symbol_pins_follow_the_subcircuit():
    pins = symbol_pins()
    assert [name for name, _ in pins] == subcircuit_ports("neesa")


def test_symbol_directions():
    for name, direction in symbol_pins():
        expected = "in" if name in INPUTS else "inout" if name in SUPPLIES else "out"
        assert direction == expected, name


def test_symbol_calls_the_subcircuit_by_its_pins():
    text = (ROOT / "circuits" / "neesa.sym").read_text()
    assert 'format="@name @pinlist @symname"' in text
    assert "type=subcircuit" in text
