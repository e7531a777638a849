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


# forward bias of junctions

WELL_NETLIST = """
.subckt well in out pw ring vdd vss
xn out in vss pw sg13_lv_nmos w=1u l=0.13u
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u
xiso pw ring vss isolbox
.ends
"""


def well_devices():
    table = stress.subcircuits(WELL_NETLIST)
    ports = {"in": "in", "out": "out", "pw": "pw", "ring": "ring", "vdd": "vdd", "vss": "0"}
    return list(stress.flatten(table, "well", "", ports))


def well_data(pw=0.0, out=0.6, ring=3.3, vdd=1.2):
    return {
        "v(in)": numpy.array([0.0, 0.6]),
        "v(out)": numpy.array([out, out]),
        "v(pw)": numpy.array([0.0, pw]),
        "v(ring)": numpy.array([ring, ring]),
        "v(vdd)": numpy.array([vdd, vdd]),
    }


def test_forward_bias_without_forward_junction_is_zero():
    volts, _ = stress.forward(well_devices(), well_data())
    assert volts == pytest.approx(0.0)


def test_forward_bias_of_nmos_bulk_above_drain():
    volts, device = stress.forward(well_devices(), well_data(pw=0.9, out=0.45))
    assert volts == pytest.approx(0.9)
    assert device == "xn"


def test_forward_bias_of_pmos_drain_above_well():
    volts, device = stress.forward(well_devices(), well_data(out=1.6, vdd=1.2))
    assert volts == pytest.approx(0.4)
    assert device == "xp"


@pytest.mark.parametrize("nmos, pmos", [(0.7, 0.3), (0.3, 0.7)])
def test_forward_bias_picks_the_worst_in_both_orders(nmos, pmos):
    data = well_data(pw=nmos, out=0.0)
    data["v(out)"] = numpy.array([0.0, 1.2 + pmos])
    data["v(pw)"] = numpy.array([nmos, 0.0])
    volts, device = stress.forward(well_devices(), data)
    assert volts == pytest.approx(max(nmos, pmos))
    assert device == ("xn" if nmos > pmos else "xp")


def test_forward_bias_of_isolated_well_above_ring():
    table = stress.subcircuits(".subckt box pw ring vss\nxiso pw ring vss isolbox\n.ends\n")
    devices = list(stress.flatten(table, "box", "", {"pw": "pw", "ring": "ring", "vss": "0"}))
    data = {"v(pw)": numpy.array([0.0, 1.5]), "v(ring)": numpy.array([3.3, 1.2])}
    volts, device = stress.forward(devices, data)
    assert volts == pytest.approx(0.3)
    assert device == "xiso"


def test_forward_bias_garbled_trace_fails():
    data = well_data()
    data["v(ring)"] = numpy.array([3.3, numpy.nan])
    with pytest.raises(MeasurementError):
        stress.forward(well_devices(), data)


def test_forward_bias_unsaved_well_fails():
    data = well_data()
    del data["v(pw)"]
    with pytest.raises(MeasurementError):
        stress.forward(well_devices(), data)


def test_diode_with_wrong_terminal_count_fails():
    table = stress.subcircuits(WELL_NETLIST.replace("xiso pw ring vss isolbox", "xiso pw ring isolbox"))
    with pytest.raises(MeasurementError):
        list(stress.flatten(table, "well", "", {}))
