import pytest

from thinstep import baseline
from thinstep.measure import MeasureError

NETLIST = """\
* UNIT
.subckt unit d g s
xtop d g mid s sg13_lv_nmos w=1.0u l=0.5u
xbottom mid g s s sg13_lv_nmos w=500n l=2.6u ; 1.3 um2
.ends unit

.subckt array vss vbias
+ tail0 tail1
xa tail0 vbias vss unit
xb tail1 vbias vss unit
xc tail1 vbias vss unit
xcap vbias vss cparasitic c=300f
.ends array

.subckt bias vdda vss vbias
xdiode vbias vbias vss unit
xbank vbias vbias vss vss sg13_lv_nmos w=0.5u l=4u m=10
xclamp vbias pd vss vss sg13_lv_nmos w=2u l=0.13u
xmirror vbias gate vdda vdda sg13_lv_pmos w=4u l=0.3u m=16
.ends bias
"""


def circuits(text=NETLIST):
    return baseline.subcircuits(text)


def test_unit_area_known():
    assert baseline.gate_area(circuits(), "unit", "g") == pytest.approx(0.5 + 1.3)
    assert baseline.gate_area(circuits(), "unit", "d") == 0


def test_array_counts_every_copy_on_the_node():
    assert baseline.gate_area(circuits(), "array", "vbias") == pytest.approx(3 * 1.8)
    assert baseline.gate_area(circuits(), "array", "tail0") == 0


def test_bias_counts_m_and_skips_gates_elsewhere():
    # Diode-connected unit 1.8, bank 10 x 2.0; the clamp and mirror gates sit on other nets.
    assert baseline.gate_area(circuits(), "bias", "vbias") == pytest.approx(1.8 + 20.0)


@pytest.mark.parametrize("text, unit", [("1.0u", 1.0), ("500n", 0.5), ("2e-6", 2.0), ("0.1m", 100.0)])
def test_lengths(text, unit):
    assert baseline.length(text) == pytest.approx(unit)


@pytest.mark.parametrize("old, new, message", [
    ("w=500n l=2.6u", "w=500n", "no w or no l"),
    ("l=2.6u", "l={length}", "not a length"),
    ("xtop d g mid s sg13_lv_nmos", "xtop d g mid sg13_lv_nmos", "3 terminals, not 4"),
])
def test_garbled_device_fails(old, new, message):
    with pytest.raises(MeasureError, match=message):
        baseline.gate_area(circuits(NETLIST.replace(old, new)), "array", "vbias")


def test_missing_subcircuit_fails():
    with pytest.raises(MeasureError, match="neither a kit device nor a subcircuit"):
        baseline.gate_area(circuits(NETLIST.replace(".subckt unit d g s", ".subckt other d g s")), "array", "vbias")


def test_unknown_top_fails():
    with pytest.raises(MeasureError, match="no subcircuit"):
        baseline.gate_area(circuits(), "thinstep_array", "vbias")


def test_wrong_port_count_fails():
    with pytest.raises(MeasureError, match="nets for the 3 ports"):
        baseline.gate_area(circuits(NETLIST.replace("xa tail0 vbias vss unit", "xa tail0 vbias unit")), "array", "vbias")


def test_m_on_own_subcircuit_fails():
    with pytest.raises(MeasureError, match="m="):
        baseline.gate_area(circuits(NETLIST.replace("xa tail0 vbias vss unit", "xa tail0 vbias vss unit m=2")),
                           "array", "vbias")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        baseline.read(tmp_path / "absent.sp")


def test_no_gate_on_node_fails():
    with pytest.raises(MeasureError, match="no gate area"):
        baseline.positive(baseline.gate_area(circuits(), "array", "tail0"), "array")
