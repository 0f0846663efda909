#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# stress_post.py  worst device voltages of the input gates
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from moorgainstage.stress import Device, StressError, devices, read_waves, worst  # noqa: E402

PERIOD = 200e-9

# pins of the switches instance and of the two checked input gates
SWITCHES = {"vdd": "vdd", "vss": "0", "vinp": "vinp", "vinn": "vinn", "voutp": "voutp",
            "voutn": "voutn", "botp1": "xdut.botp1", "botp2": "xdut.botp2", "botn1": "xdut.botn1",
            "botn2": "xdut.botn2", "p1": "xdut.p1", "p1b": "xdut.p1b", "p2": "xdut.p2",
            "p2b": "xdut.p2b"}
GATES = {
    "xinp1": {"in": "vinp", "out": "botp1"},
    "xinn1": {"in": "vinn", "out": "botn1"},
}
SHARED = {"release": "release", "late": "late", "pumpup": "pumpup",
          "pairup": "pairup", "vdd": "vdd", "vss": "vss"}


def placed(cell, instance, pins, netlist, separator="."):
    """Devices of cell with every node named as the waveforms name it."""
    found = []
    for device in devices(netlist, cell):
        nodes = [pins.get(node, f"{instance}{separator}{node}") for node in
                 (device.drain, device.gate, device.source, device.bulk)]
        found.append(Device(f"{instance}{separator}{device.name}", device.kind, *nodes))
    return found


try:
    time, waves = read_waves(Path(os.environ.get("SIGNOFF_DIR", ".")) / "stress_waves.txt")
    last = time >= time[-1] - PERIOD
    waves = {node: wave[last] for node, wave in waves.items()}
    waves["0"] = np.zeros(int(last.sum()))
    netlist = (ROOT / "spice" / "switches.spice").read_text()
    checked = placed("switches", "xdut.xsw", SWITCHES, netlist)
    # The switches are simulated from their flat extraction, where the inner
    # net n of a bootstrapped gate x1 is named x1_n.
    for gate, pins in GATES.items():
        inner = {name: SWITCHES.get(net, f"xdut.xsw.{net}") for name, net in {**SHARED, **pins}.items()}
        checked += placed("bootgate", f"xdut.xsw.{gate}", inner, netlist, "_")
    supply = float(np.max(waves["vdd"]))
    pair, junction, gate_bulk = worst(checked, waves, supply)
except StressError as error:
    sys.exit(f"stress_post: {error}")

print(f"{len(checked)} devices over the last period; worst pair {pair.device} v{pair.pair}, "
      f"worst junction {junction.device}, worst gate to bulk without a channel {gate_bulk.device}")
print(f"pair_max_v = {pair.volts:.4f}")
print(f"pair_excess_mv = {(pair.volts - supply) * 1e3:.2f}")
print(f"forward_mv = {junction.volts * 1e3:.2f}")
print(f"gate_bulk_excess_mv = {gate_bulk.volts * 1e3:.2f}")
