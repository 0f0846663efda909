# ---------------------------------------------------------------------------
# fingers.py  merge extracted MOS fingers into multi-finger devices
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable value '{text}'")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def read_mos(line):
    """Name, terminals, model and parameters of an extracted MOS line, or None."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOS_MODELS:
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise ValueError(f"unreadable MOS line '{line}'")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in parameters:
            raise ValueError(f"MOS line without {key}: '{line}'")
    return words[0], words[1:5], words[5], parameters


def merge(text):
    """The netlist with the parallel fingers of each device merged into one instance.

    Fingers are parallel when they share model, length, gate and bulk and join
    the same two nets at drain and source in either order. A finger drawn the
    other way round gives its drain area to the source side of the group."""
    groups = {}
    order = []
    kept = []
    for line in joined_lines(text):
        device = read_mos(line)
        if device is None:
            kept.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = device
        extra = tuple(sorted((k, v) for k, v in parameters.items()
                             if k not in ("w", "ad", "as", "pd", "ps", "ng", "nf", "m")))
        key = (model, frozenset((drain, source)), gate, bulk, extra)
        if key not in groups:
            groups[key] = {"name": name, "terminals": [drain, gate, source, bulk],
                           "model": model, "extra": extra, "w": 0.0, "ng": 0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
            kept.append(key)
        group = groups[key]
        fingers = int(number(parameters.get("ng", parameters.get("nf", "1"))))
        multiplier = number(parameters.get("m", "1"))
        if multiplier != 1:
            raise ValueError(f"extracted device {name} has m={parameters['m']}")
        flipped = drain != group["terminals"][0]
        group["w"] += number(parameters["w"])
        group["ng"] += fingers
        group["ad"] += number(parameters["as" if flipped else "ad"])
        group["as"] += number(parameters["ad" if flipped else "as"])
        group["pd"] += number(parameters["ps" if flipped else "pd"])
        group["ps"] += number(parameters["pd" if flipped else "ps"])

    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        group = groups[item]
        fields = " ".join(f"{k}={v}" for k, v in group["extra"])
        out.append(f"{group['name']} {' '.join(group['terminals'])} {group['model']} "
                   f"w={group['w']:.6g} ng={group['ng']} ad={group['ad']:.6g} "
                   f"as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g} {fields}".rstrip())
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge extracted MOS fingers")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    args = parser.parse_args(argv)
    try:
        text = args.extracted.read_text()
        if not re.search(r"^\.subckt\b", text, flags=re.M | re.I):
            raise ValueError(f"{args.extracted} holds no subcircuit")
        merged = merge(text)
    except (OSError, ValueError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    args.merged.parent.mkdir(parents=True, exist_ok=True)
    args.merged.write_text(merged)
    before = sum(1 for line in joined_lines(text) if read_mos(line))
    after = sum(1 for line in joined_lines(merged) if read_mos(line))
    print(f"fingers: {before} MOS fingers merged into {after} devices, {args.merged}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
