"""Merges the parallel fingers of an extracted netlist into multiplied devices.

Magic extracts every finger of the drawn tail arrays as a transistor of its own. Fingers that share all
four nets, the model and the size are one device to the circuit, so they are written as one instance with
mult and m, like the schematic, and their junction areas and perimeters are kept in total. MIM units that
share both plates are merged the same way. Every other line, the wiring capacitors among them, is kept.
"""
import argparse
import re
import sys
from collections import OrderedDict

PARAM = re.compile(r"^(\w+)=(\S+)$")
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
MIM = re.compile(r"sky130_fd_pr__cap_mim_m3_[12]$")
SIDES = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(ValueError):
    pass


def parse_params(words, line):
    params = OrderedDict()
    for word in words:
        match = PARAM.match(word)
        if not match:
            raise NetlistError(f"unparsed parameter {word!r} in: {line}")
        params[match.group(1).lower()] = match.group(2)
    return params


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def merge(lines):
    """Returns the lines of the netlist with parallel fingers and MIM units merged, and the counts."""
    groups = OrderedDict()
    order = []
    before = after = 0
    for line in lines:
        words = line.split()
        if not words or not words[0][0] in "xX":
            order.append(("line", line))
            continue
        model_at = next((k for k, word in enumerate(words) if MOS.match(word) or MIM.match(word)), None)
        if model_at is None:
            order.append(("line", line))
            continue
        name, nets, model = words[0], words[1:model_at], words[model_at]
        params = parse_params(words[model_at + 1:], line)
        if "m" in params or "mult" in params:
            raise NetlistError(f"already multiplied: {line}")
        if MOS.match(model):
            if len(nets) != 4:
                raise NetlistError(f"a transistor needs four nets: {line}")
            drain, gate, source, body = nets
            flipped = source < drain
            if flipped:
                drain, source = source, drain
                params = OrderedDict((SIDES.get(k, k), v) for k, v in params.items())
            key = (model, drain, gate, source, body, params.get("w"), params.get("l"))
        else:
            if len(nets) != 2:
                raise NetlistError(f"a capacitor needs two nets: {line}")
            key = (model, *nets, params.get("w"), params.get("l"))
        before += 1
        if key not in groups:
            groups[key] = {"name": name, "nets": key[1:-2], "model": model, "params": params, "count": 0,
                           "sums": {k: 0.0 for k in SIDES}}
            order.append(("group", key))
            after += 1
        group = groups[key]
        group["count"] += 1
        for side in SIDES:
            if side in params:
                group["sums"][side] += number(params[side])

    out = []
    for kind, item in order:
        if kind == "line":
            out.append(item)
            continue
        group = groups[item]
        count = group["count"]
        params = OrderedDict(group["params"])
        for side, total in group["sums"].items():
            if side in params:
                params[side] = f"{total / count:.6g}"
        words = [group["name"], *group["nets"], group["model"]]
        words += [f"{k}={v}" for k, v in params.items()]
        if count > 1:
            words += [f"mult={count}", f"m={count}"]
        out.append(" ".join(words))
    return out, before, after


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    with open(args.extracted) as handle:
        lines = handle.read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"{args.extracted}: no subcircuit")
    try:
        merged, before, after = merge(lines)
    except NetlistError as error:
        sys.exit(f"{args.extracted}: {error}")
    with open(args.out, "w") as handle:
        handle.write(f"* written by scripts/merge_fingers.py from {args.extracted}\n")
        handle.write("\n".join(merged) + "\n")
    print(f"{args.out}: {before} devices merged into {after}")


if __name__ == "__main__":
    main()
