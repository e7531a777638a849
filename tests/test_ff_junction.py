# ----------------------------------------------------------------------------
# test_ff_junction.py : stimulus of the row junction bench
# ----------------------------------------------------------------------------
import pytest

from bamtiq import bench_ff_junction as bench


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
