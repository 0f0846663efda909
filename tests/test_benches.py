# ---------------------------------------------------------------------------
# test_benches.py  bench copies of the top level against the product
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def subcircuit(path, name):
    """Instances of one subcircuit as name -> (nodes, cell, parameters)."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    inside, body = False, {}
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            inside = True
        elif words[0].lower().startswith(".ends") and inside:
            return body
        elif inside and words[0][0].upper() in "VI":
            body[words[0].upper()] = (words[1:3], None, {})
        elif inside:
            positional = [w for w in words[1:] if "=" not in w]
            parameters = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            body[words[0].upper()] = (positional[:-1], positional[-1], parameters)
    raise ValueError(f"no subcircuit {name} in {path}")


def value(text, **names):
    expression = text.strip("{}")
    expression = re.sub(r"(\d+(?:\.\d+)?)(meg|[fpnumkg])\b",
                        lambda m: f"({m.group(1)}*{SCALE[m.group(2).lower()]})",
                        expression, flags=re.I)
    return eval(expression, {"__builtins__": {}, "max": max, "ceil": None}, names)


def normalised(body, **names):
    """Probe sources removed and the nets on both sides of each probe merged."""
    rename = {}
    for name, (nodes, cell, _) in body.items():
        if name.startswith("V"):
            rename[nodes[0]] = nodes[1]
    result = {}
    for name, (nodes, cell, parameters) in body.items():
        if name[0] in "VI":
            continue
        result[name] = ([rename.get(n, n) for n in nodes], cell,
                        {k: value(v, **names) for k, v in parameters.items()})
    return result


def test_value_reader():
    assert value("{24u*gatescale}", gatescale=4) == pytest.approx(96e-6)
    assert value("25.77u") == pytest.approx(25.77e-6)


def test_probe_merging_finds_a_changed_net():
    probed = {"XA": (["a", "outp_drive"], "cell", {}), "VPROBE": (["outp_drive", "outp"], None, {}),
              "IPROBE": (["0", "outp_drive"], None, {})}
    plain = {"XA": (["a", "outp"], "cell", {})}
    assert normalised(probed) == normalised(plain)
    plain_moved = {"XA": (["a", "outn"], "cell", {})}
    assert normalised(probed) != normalised(plain_moved)


def defaults(path, name):
    """Parameter defaults on the .subckt line of one subcircuit."""
    text = path.read_text().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return {k: value(v) for k, v in (w.split("=", 1) for w in words if "=" in w)}
    raise ValueError(f"no subcircuit {name} in {path}")


def test_loop_bench_copy_follows_the_top_level():
    product = normalised(subcircuit(ROOT / "spice" / "moorgainstage.spice", "moorgainstage"))
    probed = normalised(subcircuit(ROOT / "benches" / "loop.sp", "moorgainstage_probed"))
    assert probed == product


def test_subcircuit_defaults_are_read():
    assert defaults(ROOT / "spice" / "switches.spice", "switches") == {"wamp": pytest.approx(250e-6)}
