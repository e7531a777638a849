# ----------------------------------------------------------------------------
# test_ff_junction.py : stimulus and bank stages of the row junction bench
# ----------------------------------------------------------------------------
import pytest

from bamtiq import bench_ff_junction as bench
from bamtiq.measure import MeasurementError


def levels(wave):
    values = [float(word) for word in wave.split()[1::2]]
    return values


def test_stage_input_low_at_and_above_its_bit():
    changes = [(10e-9, 0), (20e-9, 8), (30e-9, 7), (40e-9, 15)]
    # stage 8 inverts: input at the rail below code 8, at 0 from code 8 up
    assert levels(bench.input_wave(8, 1.2, changes)) == [1.2, 1.2, 0.0, 0.0, 1.2, 1.2, 0.0]


def test_stage_input_edges_centred_on_change():
    changes = [(10e-9, 0), (20e-9, 15)]
    times = [float(word) for word in bench.input_wave(1, 1.0, changes).split()[0::2]]
    assert times == pytest.approx([0.0, 20e-9 - bench.DATA_EDGE / 2, 20e-9 + bench.DATA_EDGE / 2], abs=1e-15)


def test_schedule_covers_both_offsets_in_order():
    changes, stop = bench.schedule()
    assert len(changes) == 2 * len(bench.CODES)
    times = [time for time, _ in changes]
    assert times == sorted(times)
    first, late = changes[0][0], changes[len(bench.CODES)][0]
    # the late pass changes 1 ns before a rising edge
    assert (late - bench.FIRST_RISE) % bench.PERIOD == pytest.approx(bench.OFFSETS[1], abs=1e-15)
    assert (first - bench.FIRST_RISE) % bench.PERIOD == pytest.approx(bench.OFFSETS[0], abs=1e-15)
    assert stop > times[-1] + bench.PERIOD


def bank(skip=None, extra=""):
    """Bank netlist whose stage k has an NMOS k/10 um and a PMOS k/5 um wide."""
    lines = [".subckt tiq_bank in " + " ".join(f"t{k}" for k in range(1, 16)) + " vtiq vss"]
    for k in range(1, 16):
        lines.append(f"xn{k}a x{k} in vss vss sg13_lv_nmos w=1.00u l=0.35u ng=1 $ ratio sets the transition")
        lines.append(f"xp{k}a x{k} in vtiq vtiq sg13_lv_pmos w=1.00u l=0.35u ng=1 $ ratio sets the transition")
        if k != skip:
            lines.append(f"xn{k}b t{k} x{k} vss vss sg13_lv_nmos w={k / 10:.2f}u l=0.35u ng=1 $ restoring stage")
        lines.append(f"xp{k}b t{k} x{k} vtiq vtiq sg13_lv_pmos w={k / 5:.2f}u l=0.35u ng=1 $ restoring stage")
    return "\n".join(lines + [extra, ".ends tiq_bank", ""])


def test_stages_in_order_with_their_sizes():
    stages = bench.output_stages(bank())
    assert len(stages) == 15
    assert stages[0]["n"] == ("sg13_lv_nmos", "w=0.10u l=0.35u ng=1")
    assert stages[0]["p"] == ("sg13_lv_pmos", "w=0.20u l=0.35u ng=1")
    assert stages[14]["n"] == ("sg13_lv_nmos", "w=1.50u l=0.35u ng=1")
    assert stages[14]["p"] == ("sg13_lv_pmos", "w=3.00u l=0.35u ng=1")


def test_missing_stage_device_fails():
    with pytest.raises(MeasurementError):
        bench.output_stages(bank(skip=7))


def test_stage_on_another_comparator_fails():
    with pytest.raises(MeasurementError):
        bench.output_stages(bank(skip=7).replace("xp7b t7 x7", "xn7b t8 x7"))


def test_stage_with_wrong_device_fails():
    with pytest.raises(MeasurementError):
        bench.output_stages(bank(skip=7, extra="xn7b t7 x7 vss vss sg13_lv_pmos w=0.70u l=0.35u ng=1"))


def test_duplicate_stage_device_fails():
    with pytest.raises(MeasurementError):
        bench.output_stages(bank(extra="xn3b t3 x3 vss vss sg13_lv_nmos w=0.30u l=0.35u ng=1"))


def test_empty_netlist_fails():
    with pytest.raises(MeasurementError):
        bench.output_stages("")


def test_product_bank_reads():
    stages = bench.output_stages(bench.BANK.read_text())
    assert all(set(stage) == {"n", "p"} for stage in stages)
