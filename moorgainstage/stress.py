# ---------------------------------------------------------------------------
# stress.py  terminal voltages of MOS devices over a transient
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass

import numpy as np

MOS_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}

# A channel counts as formed wherever either end of it sees gate drive.
CHANNEL_ON = 0.0                 # V


class StressError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str                    # "n" or "p"
    drain: str
    gate: str
    source: str
    bulk: str


@dataclass(frozen=True)
class Stress:
    device: str
    pair: str
    volts: float


def devices(text, subckt):
    """MOS devices of one subcircuit of a SPICE netlist, nodes as written there."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    found, inside, closed = [], False, False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == subckt:
            inside = True
        elif keyword.startswith(".ends") and inside:
            closed = True
            break
        elif inside and len(words) > 5 and words[5] in MOS_MODELS:
            drain, gate, source, bulk = words[1:5]
            found.append(Device(words[0], MOS_MODELS[words[5]], drain, gate, source, bulk))
    if not closed:
        raise StressError(f"no subcircuit {subckt}")
    if not found:
        raise StressError(f"subcircuit {subckt} holds no MOS device")
    return found


def _wave(waves, node):
    if node not in waves:
        raise StressError(f"no waveform for node {node}")
    return waves[node]


def worst(devices, waves, supply):
    """Largest terminal-pair voltage, junction forward bias and gate-to-bulk
    voltage beyond the supply with no channel, each with the device that has it.

    waves maps each node name to its voltage samples, all on one time grid.
    Junctions are those of the drain and source to the bulk; a PMOS well is
    forward-biased where a terminal rises above it, an NMOS body where a
    terminal falls below it."""
    pairs, forward, gate_bulk = [], [], []
    for device in devices:
        drain, gate, source, bulk = (_wave(waves, node) for node in
                                     (device.drain, device.gate, device.source, device.bulk))
        for pair, volts in (("gs", gate - source), ("gd", gate - drain), ("ds", drain - source)):
            pairs.append(Stress(device.name, pair, float(np.max(np.abs(volts)))))
        if device.kind == "n":
            junction = np.maximum(bulk - drain, bulk - source)
            drive = np.maximum(gate - source, gate - drain)
        else:
            junction = np.maximum(drain - bulk, source - bulk)
            drive = np.maximum(source - gate, drain - gate)
        forward.append(Stress(device.name, "junction", float(np.max(junction))))
        beyond = np.where(drive < CHANNEL_ON, np.abs(gate - bulk) - supply, -np.inf)
        gate_bulk.append(Stress(device.name, "gb", float(np.max(beyond))))
    pick = lambda items: max(items, key=lambda item: item.volts)
    return pick(pairs), pick(forward), pick(gate_bulk)


def read_waves(path):
    """Waveforms of an ngspice wrdata file written with wr_vecnames and
    wr_singlescale, keyed by the node names inside v()."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise StressError(f"cannot read {path} ({error})") from None
    if len(header) < 2 or data.shape[1] != len(header) or data.shape[0] < 2:
        raise StressError(f"{path}: {len(header)} names for {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise StressError(f"{path}: holds a value that is not finite")
    waves = {}
    for index, name in enumerate(header[1:], start=1):
        match = re.fullmatch(r"v\((.+)\)", name, flags=re.I)
        if not match:
            raise StressError(f"{path}: column {name} is not a node voltage")
        waves[match.group(1).lower()] = data[:, index]
    return data[:, 0], waves
