from pathlib import Path

import pytest

from layout import balance

CASE = Path(__file__).resolve().parent / "cases" / "balance.spice"


def figures(lines):
    return {(first, other): (a, b, difference)
            for first, _, other, a, b, difference, _ in balance.rows(balance.couplings(lines))}


def case_lines():
    with open(CASE) as handle:
        return handle.read().splitlines()


def swapped(lines):
    names = {"xp": "xn", "xn": "xp"}
    return [" ".join(names.get(word, word) for word in line.split()) for line in lines]


def test_values_with_suffixes_and_units():
    assert balance.value("2.5f") == pytest.approx(2.5e-15)
    assert balance.value("3pF") == pytest.approx(3e-12)
    assert balance.value("1.8e-14") == pytest.approx(1.8e-14)
    assert balance.value("2meg") == pytest.approx(2e6)
    with pytest.raises(balance.NetlistError):
        balance.value("1.2.3")


def test_sums_each_pair_of_nets_in_either_order():
    result = figures(case_lines())
    assert result[("xp", "vss")] == pytest.approx((6.5, 6.0, 0.5))
    assert result[("xp", "vdd")] == pytest.approx((1.0, 1.2, -0.2))
    assert result[("xp", "f1e")] == pytest.approx((0.30, 0.15, 0.15))
    assert result[("xp", "f2")] == (0.0, 0.0, 0.0)
    assert result[("plate_p", "vss")] == pytest.approx((20.0, 18.0, 2.0))
    assert result[("plate_p", "f2")] == pytest.approx((0.5, 0.0, 0.5))


def test_limits_hold_in_both_orders(tmp_path):
    lines = case_lines()
    assert balance.over(balance.rows(balance.couplings(lines))) == ["f1e"]
    assert balance.over(balance.rows(balance.couplings(swapped(lines)))) == ["f1e"]
    assert figures(swapped(lines))[("xp", "f1e")] == pytest.approx((0.15, 0.30, -0.15))

    within = [line.replace("0.15fF", "0.25f") for line in lines]
    assert balance.over(balance.rows(balance.couplings(within))) == []
    rail = [line.replace("1.2e-15", "2.1e-15") for line in within]
    assert balance.over(balance.rows(balance.couplings(rail))) == ["vdd"]

    path = tmp_path / "extracted.spice"
    path.write_text("\n".join(lines) + "\n")
    assert balance.main([str(path)]) == 0
    assert balance.main(["--check", str(path)]) == 1
    path.write_text("\n".join(within) + "\n")
    assert balance.main(["--check", str(path)]) == 0


@pytest.mark.parametrize("bad, good", [
    ("Cw4 xn f1e 0.1S5f", "Cw4 xn f1e 0.15fF"),
    ("Cw4 xn f1e", "Cw4 xn f1e 0.15fF"),
    ("Cw4 xn f1e -0.15f", "Cw4 xn f1e 0.15fF"),
    ("R4 xn f1e 100", "Cw4 xn f1e 0.15fF"),
    ("Cw2 xn vs s 6.0e-15", "Cw2 xn vss 6.0e-15"),
])
def test_garbled_line_fails(tmp_path, bad, good):
    lines = [bad if line == good else line for line in case_lines()]
    assert bad in lines
    with pytest.raises(balance.NetlistError):
        balance.couplings(lines)
    path = tmp_path / "extracted.spice"
    path.write_text("\n".join(lines) + "\n")
    assert balance.main([str(path)]) == 2


def test_missing_input_fails(tmp_path):
    assert balance.main([str(tmp_path / "absent.spice")]) == 2
    with pytest.raises(balance.NetlistError):
        balance.rows(balance.couplings([line for line in case_lines() if " xn " not in f" {line} "]))
    with pytest.raises(balance.NetlistError):
        balance.couplings([".subckt sampler xp xn", ".ends sampler"])
