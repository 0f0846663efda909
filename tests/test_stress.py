# ---------------------------------------------------------------------------
# test_stress.py  device terminal voltages over a transient
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from moorgainstage.stress import Device, StressError, devices, read_waves, worst

NETLIST = """* two cells
.subckt other a b
XM0 a b a b sg13_lv_nmos w=1u l=0.13u
.ends other
.subckt cell in out gate vdd vss
XMN out gate in vss sg13_lv_nmos w=4u l=0.13u   $ switch
* comment line
XMP out gate
+ in vdd sg13_lv_pmos w=8u l=0.13u
XC1 out vss cap_cmim w=5u l=5u
.ends cell
"""


def test_devices_of_one_subcircuit_with_continuations():
    found = devices(NETLIST, "cell")
    assert [d.name for d in found] == ["XMN", "XMP"]
    assert found[0] == Device("XMN", "n", "out", "gate", "in", "vss")
    assert found[1] == Device("XMP", "p", "out", "gate", "in", "vdd")


def test_missing_or_empty_subcircuit_fails():
    with pytest.raises(StressError, match="no subcircuit"):
        devices(NETLIST, "absent")
    with pytest.raises(StressError, match="no MOS"):
        devices(".subckt bare a b\nR1 a b 1k\n.ends bare\n", "bare")


def _waves(**nodes):
    length = max(len(v) for v in nodes.values())
    return {name: np.asarray(values + [values[-1]] * (length - len(values)), dtype=float)
            for name, values in nodes.items()}


def test_largest_pair_is_found_in_either_order():
    low = Device("low", "n", "d1", "g1", "s1", "0")
    high = Device("high", "n", "d2", "g2", "s2", "0")
    waves = _waves(d1=[0.5, 0.5], g1=[1.0, 1.1], s1=[0.1, 0.1],
                   d2=[0.2, 1.5], g2=[0.0, 0.0], s2=[0.2, 1.4], **{"0": [0.0, 0.0]})
    for order in ([low, high], [high, low]):
        pair, _, _ = worst(order, waves, 1.2)
        assert pair.device == "high" and pair.pair == "gd"
        assert pair.volts == pytest.approx(1.5)


def test_forward_junctions_of_both_types():
    nmos = Device("n", "n", "dn", "gn", "sn", "0")
    pmos = Device("p", "p", "dp", "gp", "sp", "well")
    waves = _waves(dn=[0.4, 0.4], gn=[0.0, 0.0], sn=[0.1, -0.3], dp=[1.0, 1.45],
                   gp=[1.2, 1.2], sp=[1.2, 1.2], well=[1.2, 1.2], **{"0": [0.0, 0.0]})
    _, junction, _ = worst([nmos, pmos], waves, 1.2)
    assert junction.device == "n" and junction.volts == pytest.approx(0.3)
    waves["sn"] = np.array([0.1, -0.1])
    _, junction, _ = worst([nmos, pmos], waves, 1.2)
    assert junction.device == "p" and junction.volts == pytest.approx(0.25)


def test_gate_above_the_supply_counts_only_without_a_channel():
    device = Device("boost", "n", "d", "g", "s", "0")
    waves = _waves(d=[0.6, 1.9], g=[1.8, 1.8], s=[0.6, 1.85], **{"0": [0.0, 0.0]})
    _, _, gate_bulk = worst([device], waves, 1.2)
    assert gate_bulk.volts == pytest.approx(0.6)
    waves["d"] = np.array([0.6, 0.6])
    waves["s"] = np.array([0.6, 0.6])
    _, _, gate_bulk = worst([device], waves, 1.2)
    assert gate_bulk.volts == -np.inf


def test_missing_node_fails():
    device = Device("x", "n", "d", "g", "s", "0")
    with pytest.raises(StressError, match="no waveform for node s"):
        worst([device], _waves(d=[0.0], g=[0.0], **{"0": [0.0]}), 1.2)


def test_wrdata_file_is_read_by_node(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(a) v(xdut.b)\n 0 0.1 0.2\n 1e-9 0.3 0.4\n")
    time, waves = read_waves(path)
    assert list(time) == [0, 1e-9]
    assert list(waves["xdut.b"]) == [0.2, 0.4]


@pytest.mark.parametrize("text", [" time v(a)\n 0 0.1 0.2\n 1 0.3 0.4\n",
                                  " time v(a)\n 0 nan\n 1 0.3\n",
                                  " time i(a)\n 0 0.1\n 1 0.3\n",
                                  " time v(a)\n 0 x\n 1 0.3\n",
                                  " time v(a)\n 0 0.1\n"])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(StressError):
        read_waves(path)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(StressError, match="cannot read"):
        read_waves(tmp_path / "none.txt")
