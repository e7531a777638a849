# ----------------------------------------------------------------------------
# test_whole.py : start state of the whole bench
# ----------------------------------------------------------------------------
import numpy
import pytest

from bamtiq import bench_whole as bench
from bamtiq.measure import MeasurementError

POINT = """* operating point
.ic v(xdut.xinput.vgc) = 2.09632
.ic v(xdut.hold) = 0.317
.ic v(xdut.vtiq) = 1.2083
.ic v(xdut.holder) = 0.5
"""


def test_input_path_held_rest_seeded():
    lines = bench.held_and_seeded(POINT).splitlines()
    assert ".ic v(xdut.xinput.vgc)=2.09632" in lines
    assert ".ic v(xdut.hold)=0.317" in lines
    assert ".nodeset v(xdut.vtiq)=1.2083" in lines
    # a name that only begins like the hold node is seeded, not held
    assert ".nodeset v(xdut.holder)=0.5" in lines
    assert len(lines) == 4


def test_no_input_path_node_fails():
    with pytest.raises(SystemExit):
        bench.held_and_seeded(".ic v(xdut.vtiq) = 1.2\n")


def test_garbled_operating_point_fails():
    with pytest.raises(MeasurementError):
        bench.held_and_seeded(".ic v(xdut.hold) 0.3 extra\n")


def start(gate, low):
    return {"v(xdut.xinput.vgc)": numpy.array([gate, 0.0]),
            "v(xdut.xinput.vlow)": numpy.array([low, 0.0])}


def test_clamp_gate_above_vlow_passes():
    assert bench.check_clamp(start(2.096, 1.226)) == pytest.approx((2.096, 1.226))


def test_clamp_gate_below_vlow_fails():
    # the fallback state of the void ss_cold run
    with pytest.raises(SystemExit):
        bench.check_clamp(start(1.070, 1.226))


def test_clamp_gate_and_vlow_swapped_fails():
    with pytest.raises(SystemExit):
        bench.check_clamp(start(1.226, 2.096))


def test_clamp_gate_missing_fails():
    with pytest.raises(SystemExit):
        bench.check_clamp({"v(xdut.xinput.vlow)": numpy.array([1.2])})


def select_point(rail, select):
    return (f"* operating point\n.ic v(xdut.xinput.srail) = {rail}\n"
            f".ic v(xdut.xinput.selh) = {select}\n.ic v(xdut.hold) = 0.6\n")


def test_select_high_on_its_rail_passes():
    assert bench.check_select(select_point(3.3, 3.25)) == pytest.approx((3.3, 3.25))


def test_select_low_under_sel_ref_fails():
    # the second state of the input path at ss_cold
    with pytest.raises(SystemExit):
        bench.check_select(select_point(1.67, 0.05))


def test_select_high_on_a_fallen_rail_fails():
    # the input path's operating point with 1e7 ohm shunts at ss_cold
    with pytest.raises(SystemExit):
        bench.check_select(select_point(1.59, 1.55))


def test_select_rail_just_above_its_floor_passes():
    assert bench.check_select(select_point(2.21, 2.2)) == pytest.approx((2.21, 2.2))


def test_select_just_below_its_share_fails():
    with pytest.raises(SystemExit):
        bench.check_select(select_point(3.3, 0.79 * 3.3))


def test_select_missing_fails():
    with pytest.raises(SystemExit):
        bench.check_select(".ic v(xdut.xinput.srail) = 3.3\n")


def test_select_garbled_point_fails():
    with pytest.raises(MeasurementError):
        bench.check_select(select_point(3.3, 3.25) + ".ic v(xdut.xinput.vgc) 2.1 extra\n")
