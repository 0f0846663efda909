# ---------------------------------------------------------------------------
# fingers.py  merge extracted MOS fingers into schematic instances
# ---------------------------------------------------------------------------

import argparse
import ast
import os
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
KIT_LIBRARY = Path("ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod.lib")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = r"\d*\.?\d+(?:[eE][-+]?\d+)?"
TOKEN = re.compile(rf"\s*(?:(?P<number>{NUMBER})(?P<suffix>meg|[tgkmunpfa])?(?![\w.])"
                   rf"|(?P<name>[A-Za-z_]\w*)|(?P<operator>\*\*|[-+*/()]))", re.I)
# Magic's smallest couplings cost solver time and no accuracy: folding those
# under 0.1 fF between inner nets of the merged clkgen, switches, top-plate
# cell and OTA cut a ramp at tt from 117 s to 93 s of CPU, and its timing rows
# moved by at most 0.002 ns.
FOLD_BELOW = 1e-16
PARAMETER = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)")


def number(text):
    match = re.fullmatch(rf"([-+]?{NUMBER})(meg|[tgkmunpfa])?", text, flags=re.I)
    if not match:
        raise ValueError(f"unreadable value '{text}'")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def evaluate(text, parameters):
    """Value of a SPICE number or of a {} or '' expression over the subcircuit's parameters."""
    if text[:1] not in ("{", "'"):
        return number(text)
    expression = text[1:-1]
    python = []
    position = 0
    while position < len(expression.rstrip()):
        match = TOKEN.match(expression, position)
        if not match:
            raise ValueError(f"unreadable expression '{text}'")
        position = match.end()
        if match.group("number"):
            python.append(repr(number(match.group("number") + (match.group("suffix") or ""))))
        elif match.group("name"):
            name = match.group("name").lower()
            if name not in parameters:
                raise ValueError(f"expression '{text}' uses unknown parameter '{name}'")
            python.append(repr(evaluate(parameters[name], parameters)))
        else:
            python.append(match.group("operator"))

    # arithmetic only
    tree = ast.parse(" ".join(python), mode="eval")
    allowed = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Constant, ast.Add, ast.Sub,
               ast.Mult, ast.Div, ast.Pow, ast.USub, ast.UAdd)
    if not all(isinstance(node, allowed) for node in ast.walk(tree)):
        raise ValueError(f"unreadable expression '{text}'")
    return float(eval(compile(tree, "<expression>", "eval")))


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
            raise ValueError(f"extracted MOS line without {key}: '{line}'")
    return words[0], words[1:5], words[5], parameters


def kit_defaults(root=None):
    """Instance parameters of the kit's MOS wrappers, by model."""
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set, so the kit's MOS wrappers cannot be read")
    path = Path(root) / KIT_LIBRARY
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"the kit's MOS wrappers cannot be read: {error}") from None
    defaults = {}
    for line in joined_lines(text):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] in MOS_MODELS:
            defaults[words[1]] = {key.lower(): value for key, value in PARAMETER.findall(line)}
    missing = sorted(MOS_MODELS - set(defaults))
    if missing:
        raise ValueError(f"{path} defines no {', '.join(missing)}")
    return defaults


def cell_lines(text, name):
    """Lines of subcircuit name (the top level when name is None) and its parameters."""
    inside = None
    lines = []
    parameters = {}
    found = name is None
    for line in joined_lines(text):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = words[1]
            if inside == name:
                found = True
                parameters = {key.lower(): value for key, value in PARAMETER.findall(line)}
        elif keyword == ".ends":
            inside = None
        elif inside == name:
            lines.append(line)
    if not found:
        raise ValueError(f"the schematic holds no subcircuit '{name}'")
    return lines, parameters


def subcircuit_name(text):
    for line in joined_lines(text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            return words[1]
    return None


def group_key(model, drain, gate, source, bulk, length):
    drain, gate, source, bulk = (net.lower() for net in (drain, gate, source, bulk))
    return (model, frozenset((drain, source)), gate, bulk, round(length / 1e-9, 3))


def describe(key):
    model, pair, gate, bulk, length = key
    ends = sorted(pair) * (2 if len(pair) == 1 else 1)
    return f"{model} l={length / 1000:g}u gate {gate} bulk {bulk} between {ends[0]} and {ends[1]}"


def subcircuit_ports(text):
    """Port names of every subcircuit of the schematic."""
    ports = {}
    for line in joined_lines(text):
        words = PARAMETER.sub("", line).split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def instance_counts(text, name, defaults, nets=None, prefix="", counts=None):
    """Number of schematic MOS instances in each group of parallel devices.

    Instances of the project's own subcircuits are flattened as the extraction
    names them, an inner net n of instance x1 becoming x1_n."""
    lines, cell_parameters = cell_lines(text, name)
    ports = subcircuit_ports(text)
    counts = {} if counts is None else counts

    def net(local):
        if nets is not None and local in nets:
            return nets[local]
        return f"{prefix}{local}"

    for line in lines:
        line = line.split("$")[0]
        positional = PARAMETER.sub("", line).split()
        if len(positional) < 2 or not positional[0].upper().startswith("X"):
            continue
        instance, terminals, model = positional[0], positional[1:-1], positional[-1]
        if model in ports:
            if PARAMETER.search(line):
                raise ValueError(f"schematic instance {instance} passes parameters to "
                                 f"subcircuit {model}, which the merge cannot flatten")
            if len(terminals) != len(ports[model]):
                raise ValueError(f"schematic instance {instance} has {len(terminals)} nets "
                                 f"for the {len(ports[model])} ports of {model}")
            inner = dict(zip(ports[model], (net(t) for t in terminals)))
            instance_counts(text, model, defaults, inner, f"{prefix}{instance}_", counts)
            continue
        if model not in MOS_MODELS:
            continue
        if len(terminals) != 4:
            raise ValueError(f"unreadable MOS line '{line}'")
        parameters = dict(defaults[model])
        parameters.update({key.lower(): value for key, value in PARAMETER.findall(line)})
        if evaluate(parameters["m"], cell_parameters) != 1:
            raise ValueError(f"schematic instance {instance} has m={parameters['m']}, "
                             f"whose copies would share one mismatch draw")
        key = group_key(model, *(net(t) for t in terminals),
                        evaluate(parameters["l"], cell_parameters))
        counts[key] = counts.get(key, 0) + 1
    return counts


def merge(extracted, schematic, defaults=None):
    """The extracted netlist with its fingers merged into the schematic's instances.

    Fingers are parallel when they share model, length, gate and bulk and join
    the same two nets at drain and source in either order. Each group becomes
    as many devices as the schematic has instances in it, with equal shares of
    fingers, width and junction areas, so every instance keeps its own mismatch
    draw. A finger drawn the other way round gives its drain area to the source
    side of the group."""
    groups = {}
    kept = []
    for line in joined_lines(extracted):
        device = read_mos(line)
        if device is None:
            kept.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = device
        extra = tuple(sorted((k, v) for k, v in parameters.items()
                             if k not in ("w", "ad", "as", "pd", "ps", "ng", "nf", "m")))
        key = group_key(model, drain, gate, source, bulk, number(parameters["l"]))
        if key not in groups:
            groups[key] = {"names": [], "terminals": [drain, gate, source, bulk],
                           "model": model, "extra": extra, "w": 0.0, "ng": 0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            kept.append(key)
        group = groups[key]
        if extra != group["extra"]:
            raise ValueError(f"extracted device {name} differs from {group['names'][0]} "
                             f"in {', '.join(f'{k}={v}' for k, v in extra)}")
        fingers = int(number(parameters.get("ng", parameters.get("nf", "1"))))
        multiplier = number(parameters.get("m", "1"))
        if multiplier != 1:
            raise ValueError(f"extracted device {name} has m={parameters['m']}")
        flipped = drain != group["terminals"][0]
        group["names"].append(name)
        group["w"] += number(parameters["w"])
        group["ng"] += fingers
        group["ad"] += number(parameters["as" if flipped else "ad"])
        group["as"] += number(parameters["ad" if flipped else "as"])
        group["pd"] += number(parameters["ps" if flipped else "pd"])
        group["ps"] += number(parameters["pd" if flipped else "ps"])

    # instances per group
    counts = instance_counts(schematic, subcircuit_name(extracted), defaults or kit_defaults())
    for key in counts:
        if key not in groups:
            raise ValueError(f"schematic group {describe(key)} has no extracted fingers")
    for key, group in groups.items():
        # Dummies have drain and source on one net and stand in no schematic,
        # so they stay one device per group.
        dummy = len(key[1]) == 1
        if key not in counts and not dummy:
            raise ValueError(f"extracted group {describe(key)} ({group['names'][0]}) "
                             f"is not in the schematic")
        instances = counts.get(key, 1)
        if group["ng"] % instances:
            raise ValueError(f"extracted group {describe(key)} has {group['ng']} fingers, "
                             f"which do not divide among {instances} schematic instances")
        group["instances"] = instances

    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        group = groups[item]
        instances = group["instances"]
        names = group["names"]
        if len(names) < instances:
            names = [f"{names[0]}_{index}" for index in range(instances)]
        fields = " ".join(f"{k}={v}" for k, v in group["extra"])
        share = {k: group[k] / instances for k in ("w", "ad", "as", "pd", "ps")}
        for name in names[:instances]:
            out.append(f"{name} {' '.join(group['terminals'])} {group['model']} "
                       f"w={share['w']:.6g} ng={group['ng'] // instances} ad={share['ad']:.6g} "
                       f"as={share['as']:.6g} pd={share['pd']:.6g} ps={share['ps']:.6g} {fields}".rstrip())
    return "\n".join(out) + "\n"


def fold_couplings(text, below=FOLD_BELOW):
    """Coupling capacitors under below between two inner nets, folded to vss.

    Each becomes a capacitor of the same value from either net to vss, so
    every net keeps its load and only the coupling is lost. Couplings that
    touch a port, and with it every top plate, stay as extracted."""
    out = []
    ports = set()
    folded = []
    for line in joined_lines(text):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            ports = {word.lower() for word in words[2:] if "=" not in word}
        elif keyword == ".ends":
            out += folded
            folded = []
        elif (len(words) == 4 and words[0].upper().startswith("C")
              and not {words[1].lower(), words[2].lower()} & ports):
            value = number(words[3])
            if value < below:
                for index, net in enumerate(words[1:3]):
                    if net.lower() != "vss":
                        folded.append(f"{words[0]}_{index} {net} vss {words[3]}")
                continue
        out.append(line)
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge extracted MOS fingers into schematic instances")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("schematic", type=Path)
    parser.add_argument("merged", type=Path)
    args = parser.parse_args(argv)
    try:
        text = args.extracted.read_text()
        if not re.search(r"^\.subckt\b", text, flags=re.M | re.I):
            raise ValueError(f"{args.extracted} holds no subcircuit")
        merged = fold_couplings(merge(text, args.schematic.read_text()))
    except (OSError, ValueError) as error:
        print(f"fingers: {args.extracted} against {args.schematic}: {error}", file=sys.stderr)
        return 1
    args.merged.parent.mkdir(parents=True, exist_ok=True)
    args.merged.write_text(merged)
    before = sum(1 for line in joined_lines(text) if read_mos(line))
    after = sum(1 for line in joined_lines(merged) if read_mos(line))
    print(f"fingers: {before} MOS fingers merged into {after} devices, {args.merged}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
