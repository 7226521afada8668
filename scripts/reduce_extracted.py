#!/usr/bin/env python3
# =============================================================================
# reduce_extracted.py   merges parallel MOS units of an extracted netlist
# =============================================================================
"""Merge MOS units that share every terminal into one instance with m and mult.

Units that share drain, gate, source and bulk nets are one device electrically, and
the kit scales a device's mismatch by 1/sqrt(w l mult), so m = mult = N draws the
mismatch of the combined device, as the schematic does. Devices with all four
terminals on one net carry no signal and are dropped. Every other line is kept.
"""
import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
FET = re.compile(r"\ssky130_fd_pr__[np]fet_")
SIDES = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    """A netlist line that cannot be read."""


def _value(text, line):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SUFFIX:
        raise NetlistError(f"unreadable number {text!r} in: {line}")
    return float(match.group(1)) * SUFFIX[match.group(2).lower()]


def _parse_mos(line):
    words = line.split()
    model_at = next((i for i, word in enumerate(words) if MOS.match(word)), None)
    if model_at != 5:
        raise NetlistError(f"MOS line without four nets before its model: {line}")
    params = OrderedDict()
    for word in words[6:]:
        name, sep, text = word.partition("=")
        if not sep:
            raise NetlistError(f"parameter without a value in: {line}")
        params[name.lower()] = _value(text, line)
    for name in ("w", "l"):
        if name not in params:
            raise NetlistError(f"MOS line without {name}: {line}")
    if "m" in params or "mult" in params:
        raise NetlistError(f"MOS line already multiplied: {line}")
    drain, gate, source, bulk = words[1:5]
    if source < drain:
        drain, source = source, drain
        params = OrderedDict((SIDES.get(name, name), value) for name, value in params.items())
    return words[0], (words[5], drain, gate, source, bulk, params["w"], params["l"]), params


def reduce(lines):
    """Return the netlist lines with parallel MOS units merged."""
    out, groups, order = [], OrderedDict(), []
    for line in lines:
        words = line.split()
        if line.startswith("+"):
            raise NetlistError("continuation lines are not expected in an extracted netlist")
        if words and words[0][0] in "Xx" and any(MOS.match(word) for word in words):
            name, key, params = _parse_mos(line)
            if len(set(key[1:5])) == 1:
                continue
            if key not in groups:
                groups[key] = []
                order.append(key)
                out.append(key)
            groups[key].append((name, params))
        else:
            out.append(line.rstrip("\n"))
    result = []
    for item in out:
        if not isinstance(item, tuple):
            result.append(item)
            continue
        units = groups[item]
        model, drain, gate, source, bulk, width, length = item
        name = units[0][0]
        fields = [f"{name} {drain} {gate} {source} {bulk} {model}"]
        for param in ("ad", "as", "pd", "ps"):
            values = [params.get(param) for _, params in units]
            if all(value is not None for value in values):
                fields.append(f"{param}={sum(values) / len(values):.6g}")
        fields.append(f"w={width:.6g} l={length:.6g}")
        if len(units) > 1:
            fields.append(f"m={len(units)} mult={len(units)}")
        result.append(" ".join(fields))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge parallel MOS units of a netlist")
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        text = Path(args.source).read_text()
        if ".ends" not in text:
            raise NetlistError(f"{args.source}: no .ends, the netlist is cut short")
        lines = reduce(text.splitlines())
    except (OSError, NetlistError) as error:
        print(f"reduce_extracted: {error}", file=sys.stderr)
        return 1
    before = sum(1 for line in text.splitlines() if FET.search(line))
    after = sum(1 for line in lines if FET.search(line))
    Path(args.target).parent.mkdir(parents=True, exist_ok=True)
    Path(args.target).write_text(
        f"* written by scripts/reduce_extracted.py from {args.source}\n" + "\n".join(lines) + "\n")
    print(f"reduce_extracted: {before} MOS units into {after} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
