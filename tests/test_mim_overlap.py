import pytest

from meas import MeasurementError
from meas.mim_overlap import OVERLAP_AF_PER_UM2, remove_overlap, spice_value

NETLIST = """* extracted
.subckt gastrimamp_core OUT plate v2 VSS
X1 plate OUT sky130_fd_pr__cap_mim_m3_1 l=28 w=28
X2 OUT plate sky130_fd_pr__cap_mim_m3_1 l=28 w=28
X3 v2 OUT sky130_fd_pr__cap_mim_m3_1 l=22.4 w=22.4
C0 OUT plate 200f
C1 OUT v2 0.1p
C2 OUT VSS 111f
.ends
.subckt other a b
X9 a b sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C9 a b 1f
.ends
"""


def values(text):
    return {line.split()[0]: spice_value(line.split()[3]) for line in text.splitlines() if line.startswith("C")}


def test_known_overlap_is_removed():
    text, removed = remove_overlap(NETLIST, "gastrimamp_core")
    ca = 2 * OVERLAP_AF_PER_UM2 * 1e-18 * 28 * 28
    cm = OVERLAP_AF_PER_UM2 * 1e-18 * 22.4 * 22.4
    got = values(text)
    assert got["C0"] == pytest.approx(200e-15 - ca, rel=1e-5)
    assert got["C1"] == pytest.approx(100e-15 - cm, rel=1e-5)
    assert got["C2"] == pytest.approx(111e-15)
    assert got["C9"] == pytest.approx(1e-15)
    assert removed == pytest.approx(ca + cm, rel=1e-9)
    # 84 aF/um2 on 28 um: about 66 fF a unit, so a factor of 2 either way is far outside
    assert 0.12e-12 < ca < 0.14e-12


def test_pins_in_either_order_count_as_one_pair():
    text, _ = remove_overlap(NETLIST.replace("X2 OUT plate", "X2 plate OUT"), "gastrimamp_core")
    assert values(text)["C0"] == pytest.approx(values(remove_overlap(NETLIST, "gastrimamp_core")[0])["C0"])


def test_overlap_larger_than_the_capacitor_fails():
    with pytest.raises(MeasurementError, match="holds less than the overlap"):
        remove_overlap(NETLIST.replace("C0 OUT plate 200f", "C0 OUT plate 20f"), "gastrimamp_core")


def test_missing_capacitor_fails():
    with pytest.raises(MeasurementError, match="no extracted capacitor"):
        remove_overlap(NETLIST.replace("C1 OUT v2 0.1p\n", ""), "gastrimamp_core")


def test_missing_cell_or_devices_fail():
    with pytest.raises(MeasurementError, match="no subcircuit"):
        remove_overlap(NETLIST, "nokit_core")
    with pytest.raises(MeasurementError, match="no sky130_fd_pr__cap_mim_m3_1"):
        remove_overlap(".subckt gastrimamp_core a b\nC1 a b 1f\n.ends\n", "gastrimamp_core")


def test_garbled_values_fail():
    with pytest.raises(MeasurementError, match="not a SPICE number"):
        remove_overlap(NETLIST.replace("C0 OUT plate 200f", "C0 OUT plate 2x0f"), "gastrimamp_core")
    with pytest.raises(MeasurementError, match="no w or l"):
        remove_overlap(NETLIST.replace("l=22.4 w=22.4", "l=22.4"), "gastrimamp_core")
    assert spice_value("1.5e-13") == pytest.approx(1.5e-13)
    assert spice_value("66.157f") == pytest.approx(66.157e-15)
