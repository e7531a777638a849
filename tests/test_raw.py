# ----------------------------------------------------------------------------
# test_raw.py : raw file reading and its failures
# ----------------------------------------------------------------------------
import shutil
import subprocess

import numpy
import pytest

from bamtiq import spice
from conftest import CASES

RC_DECK = """rc step
v1 a 0 pulse(0 1 0 1n 1n 5n 10n)
r1 a b 1k
c1 b 0 1p
.tran 0.1n 30n
.end
"""


def test_ascii_case_reads():
    data = spice.read_raw(CASES / "staircase.raw")
    assert list(data["v(in)"]) == [0.1, 0.2, 0.3, 0.4]
    assert list(data["v(b0)"]) == [0.0, 1.2, 0.0, 1.2]


def test_ascii_truncated_fails(tmp_path):
    lines = (CASES / "staircase.raw").read_text().splitlines()
    cut = tmp_path / "cut.raw"
    cut.write_text("\n".join(lines[:-4]) + "\n")
    with pytest.raises(spice.SimulationError):
        spice.read_raw(cut)


def test_ascii_garbled_fails(tmp_path):
    text = (CASES / "staircase.raw").read_text().replace("0.300000e+00", "0.3x0e+0z", 1)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text)
    with pytest.raises(spice.SimulationError):
        spice.read_raw(garbled)


def test_missing_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_raw(tmp_path / "absent.raw")


@pytest.fixture(scope="module")
def binary_raw(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("rc")
    (folder / "rc.sp").write_text(RC_DECK)
    subprocess.run(["ngspice", "-b", "-r", "rc.raw", "rc.sp"], cwd=folder,
                   check=True, capture_output=True)
    return folder / "rc.raw"


def test_binary_reads_known_answer(binary_raw):
    data = spice.read_raw(binary_raw)
    time = numpy.real(data["time"])
    out = numpy.real(data["v(b)"])
    settled = numpy.interp(5.9e-9, time, out)
    assert settled == pytest.approx(1 - numpy.exp(-4.9), abs=0.02)


def test_binary_truncated_fails(binary_raw, tmp_path):
    data = binary_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) * 2 // 3])
    with pytest.raises(spice.SimulationError):
        spice.read_raw(cut)


def test_failed_run_reported(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.check_log("Error: unknown subckt: xfoo", 0, tmp_path / "run.log")
    with pytest.raises(spice.SimulationError):
        spice.check_log("", 1, tmp_path / "run.log")


def test_recovered_singular_warning_passes(tmp_path):
    text = ("Warning: singular matrix:  check node xldo.miller\n"
            "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    spice.check_log(text, 0, tmp_path / "run.log")
    with pytest.raises(spice.SimulationError):
        spice.check_log(text + "Error: The operating point could not be simulated successfully.\n",
                        0, tmp_path / "run.log")
