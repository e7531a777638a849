# ----------------------------------------------------------------------------
# test_stress.py : device stress from a flattened netlist
# ----------------------------------------------------------------------------
import numpy
import pytest

from bamtiq import stress
from bamtiq.measure import MeasurementError

NETLIST = """
.subckt cell a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xp y a vdd vdd sg13_hv_pmos w=2u l=0.45u
.ends
.subckt top in out vdd vss
x1 in mid vdd vss cell
x2 mid out vdd vss cell
.ends
"""


def devices():
    table = stress.subcircuits(NETLIST)
    return list(stress.flatten(table, "top", "xdut.", {"in": "in", "out": "out", "vdd": "vdd", "vss": "0"}))


def test_flatten_maps_nodes():
    found = {path: nodes for path, _, _, nodes in devices()}
    assert found["xdut.x1.xn"] == ["xdut.mid", "in", "0", "0"]
    assert found["xdut.x2.xp"] == ["out", "xdut.mid", "vdd", "vdd"]


@pytest.mark.parametrize("low, high", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_picks_each_flavour(low, high):
    data = {
        "v(in)": numpy.array([0.0, low]),
        "v(xdut.mid)": numpy.array([0.0, 0.0]),
        "v(out)": numpy.array([0.0, high]),
        "v(vdd)": numpy.array([0.0, 0.0]),
    }
    result = stress.worst(devices(), data)
    assert result["lv"][0] == pytest.approx(max(low, high))
    assert result["hv"][0] == pytest.approx(max(low, high))
    expected = "xdut.x1.xn" if low > high else "xdut.x2.xn"
    assert result["lv"][1] == expected


def test_unsaved_node_fails():
    with pytest.raises(MeasurementError):
        stress.worst(devices(), {"v(in)": numpy.zeros(2)})


def test_port_count_mismatch_fails():
    table = stress.subcircuits(NETLIST.replace("x1 in mid vdd vss cell", "x1 in mid vdd cell"))
    with pytest.raises(MeasurementError):
        list(stress.flatten(table, "top", "", {}))
