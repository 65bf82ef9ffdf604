import argparse
import re
import sys
from collections import defaultdict

PAIRS = [("xp", "xn"), ("plate_p", "plate_n")]
RAILS = ["vss", "vdd"]
CLOCKS = ["f1", "f1b", "f1e", "f1eb", "f2", "f2b", "f2e", "f2eb"]

# the flat extraction of the whole channel names a leaf's inner nets by their schematic path
MACRO_NAMES = {"plate_p": "xring_xsampler_plate_p", "plate_n": "xring_xsampler_plate_n",
               "f1e": "xring_f1e", "f1eb": "xring_f1eb"}
LIMITS = {"rail": 1.0, "clock": 0.1}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

# a trailing f after a number is femto, and after a scale it is the unit
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpa]|f(?=f?$))?f?")


class NetlistError(ValueError):
    pass


def value(text):
    """a SPICE number in farads, with an optional scale suffix and unit"""
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise NetlistError(f"not a capacitance: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def couplings(lines):
    """capacitance in fF between each pair of nets, from the C elements of a flat netlist"""
    table = defaultdict(float)
    count = 0
    inside = False
    for number, raw in enumerate(lines, 1):
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        word = line.split()[0].lower()
        if word == ".subckt":
            inside = True
            continue
        if word in (".ends", ".end"):
            inside = False
            continue
        if not inside:
            raise NetlistError(f"line {number}: outside the subcircuit: {line}")
        if word.startswith("x") or word.startswith("+"):
            continue
        if not word.startswith("c"):
            raise NetlistError(f"line {number}: not a device this netlist should hold: {line}")
        fields = line.split()
        if len(fields) != 4:
            raise NetlistError(f"line {number}: a capacitor needs two nets and a value: {line}")
        try:
            farads = value(fields[3])
        except NetlistError as error:
            raise NetlistError(f"line {number}: {error}") from None
        if farads < 0:
            raise NetlistError(f"line {number}: negative capacitance: {line}")
        first, second = fields[1], fields[2]
        if first != second:
            table[frozenset((first, second))] += farads * 1e15
        count += 1
    if not count:
        raise NetlistError("no capacitors found")
    return table


def between(table, net, other):
    return table.get(frozenset((net, other)), 0.0)


def rows(table, names=None):
    """one row for each pair and neighbour: both figures, their difference and its limit"""
    names = names or {}
    nets = {net for key in table for net in key}
    result = []
    for first, second in PAIRS:
        for net in (first, second):
            if names.get(net, net) not in nets:
                raise NetlistError(f"net {names.get(net, net)} has no capacitance in the netlist")
        for other in RAILS + CLOCKS:
            a = between(table, names.get(first, first), names.get(other, other))
            b = between(table, names.get(second, second), names.get(other, other))
            limit = LIMITS["rail"] if other in RAILS else LIMITS["clock"]
            result.append((first, second, other, a, b, a - b, limit))
    return result


def table_text(result):
    """a reStructuredText simple table for each pair"""
    lines = []
    for first, second in PAIRS:
        header = ["To", f"{first} (fF)", f"{second} (fF)", "Difference (fF)"]
        body = [[other, f"{a:.3f}", f"{b:.3f}", f"{round(difference, 3) or 0.0:+.3f}"]
                for one, two, other, a, b, difference, _ in result if (one, two) == (first, second)]
        widths = [max(len(row[i]) for row in [header] + body) for i in range(4)]
        rule = "  ".join("=" * width for width in widths)
        lines += [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
        lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in body]
        lines += [rule, ""]
    return "\n".join(lines)


def over(result):
    """neighbours to which xp and xn differ by more than their limit"""
    return [other for first, second, other, _, _, difference, limit in result
            if (first, second) == PAIRS[0] and abs(difference) > limit]


def main(argv=None):
    parser = argparse.ArgumentParser(description="capacitance of the sampler's paired nets to rails and clocks")
    parser.add_argument("netlist", help="extracted netlist, such as build/extracted/sampler.spice")
    parser.add_argument("--check", action="store_true",
                        help="exit 1 when xp and xn differ by more than 1 fF to a rail or 0.1 fF to a clock")
    parser.add_argument("--macro", action="store_true",
                        help="the flat extraction of the whole channel, build/extracted/neesa.spice")
    options = parser.parse_args(argv)

    try:
        with open(options.netlist) as handle:
            result = rows(couplings(handle), MACRO_NAMES if options.macro else None)
    except (OSError, NetlistError) as error:
        print(f"balance: {error}", file=sys.stderr)
        return 2

    print(table_text(result), end="")
    failed = over(result)
    if options.check and failed:
        print(f"balance: xp and xn differ beyond the limit to {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
