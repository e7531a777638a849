# ----------------------------------------------------------------------------
# logic.py : search logic benches in Icarus
# ----------------------------------------------------------------------------
"""Command bench logic.

Icarus runs of rtl/bamtiq_cal.sv. The reset test holds rst_n low with the
inputs and clock unknown, releases it with the inputs at each combination of
levels, and counts trim, sel_ref, ready and cal_fail bits that are X or Z.
The self-checking bench runs the search against the real-number model with
the parameters of each sign-off corner, one fixed seed, and counts its
failed checks, in two runs a corner: every case but the slow vddio ramps on
the model's 0.05 ns step, and the ramps of 200 us and 2 ms on a 1 ns step.
The figures are the sums over the corners. BAMTIQ_PARAMS names another
folder of parameter files, one subfolder a corner.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

from bamtiq import corners
from bamtiq.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "rtl" / "bamtiq_cal.sv"
MODEL = ROOT / "model" / "bamtiq_model.sv"
RESET_BENCH = ROOT / "rtl" / "bench" / "bamtiq_cal_reset_bench.sv"
LOGIC_BENCH = ROOT / "rtl" / "bench" / "bamtiq_logic_bench.sv"
PARAMETERS = ROOT / "model" / "params"
PARAMETER_FILE = "bamtiq_params.svh"
CORNERS = ("tt", "ss_cold", "ff_hot")
SEED = 11

# (name, model step in ns, slow ramps, least checks). Every case makes its
# checks, so fewer means a case stopped short. The slow ramps run on a 1 ns
# step, where the rail's time constants of 130 to 190 ns and the track
# node's 0.6 ns are still stepped exactly, to keep the run within minutes.
SUITES = (("bench", 0.05, 0, 100), ("ramps", 1.0, 1, 16))
# 8 input levels, each looked at 15 times
RESET_LOOKS = 120
# a whole run of one suite at one corner takes under a minute
RUN_TIMEOUT_S = 600

LINE = re.compile(r"^(\w+) = (-?\d+)\s*$", re.MULTILINE)
FAIL = re.compile(r"^FAIL ", re.MULTILINE)
ERROR = re.compile(r"error|Error|ERROR|not a signal")


def counts(text, names):
    """Integer figures printed once each as 'name = value'."""
    found = {}
    for name, value in LINE.findall(text):
        if name in names:
            if name in found:
                raise MeasurementError(f"{name} printed twice")
            found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} missing from the run's output")
    if ERROR.search(text):
        raise MeasurementError("the simulator reported an error")
    return found


def reset_unknowns(text):
    """Unknown outputs counted by the reset test."""
    found = counts(text, ("looks", "unknown_outputs"))
    if found["looks"] != RESET_LOOKS:
        raise MeasurementError(f"reset test looked {found['looks']} times, not {RESET_LOOKS}")
    return found["unknown_outputs"]


def bench_failures(text, least):
    """Failed checks of one bench run, cross-checked against its FAIL lines."""
    found = counts(text, ("checks", "failures"))
    if found["checks"] < least:
        raise MeasurementError(f"only {found['checks']} checks ran, at least {least} expected")
    listed = len(FAIL.findall(text))
    if listed != found["failures"]:
        raise MeasurementError(f"{found['failures']} failures counted, {listed} listed")
    return found["failures"]


def run(command, log_path):
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, check=False,
                                    timeout=RUN_TIMEOUT_S)
        except subprocess.TimeoutExpired as error:
            raise MeasurementError(f"{command[0]} ran past {RUN_TIMEOUT_S} s, see {log_path}") from error
    text = log_path.read_text()
    if result.returncode != 0:
        raise MeasurementError(f"{command[0]} failed with code {result.returncode}, see {log_path}")
    return text


def simulate(sources, top, work, name, include=None, defines=()):
    image = work / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    if include is not None:
        command += ["-I", str(include)]
    command += [f"-P{top}.{key}={value}" for key, value in defines]
    command += [str(source) for source in sources]
    run(command, work / f"{name}_compile.log")
    return run(["vvp", "-n", str(image)], work / f"{name}.log")


def parameter_folder(corner):
    root = Path(os.environ.get("BAMTIQ_PARAMS", PARAMETERS))
    folder = root / corner
    if not (folder / PARAMETER_FILE).is_file():
        raise MeasurementError(f"no model parameters for {corner} at {folder / PARAMETER_FILE}")
    return folder


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "build/logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    table = corners.corner_table()

    unknown = reset_unknowns(simulate([LOGIC, RESET_BENCH], "bamtiq_cal_reset_bench", work, "reset"))

    failures = 0
    for corner in CORNERS:
        params = table[corner]["params"]
        for suite, step, slow, least in SUITES:
            text = simulate([MODEL, LOGIC, LOGIC_BENCH], "bamtiq_logic_bench", work, f"{suite}_{corner}",
                            include=parameter_folder(corner),
                            defines=(("SEED", SEED), ("VDDIO", params["vddio"]), ("VREF", params["vref"]),
                                     ("STEP_NS", step), ("SLOW_RAMPS", slow)))
            failed = bench_failures(text, least)
            failures += failed
            print(f"checks_{suite}_{corner} = {counts(text, ('checks',))['checks']}")
            print(f"failures_{suite}_{corner} = {failed}")
            for line in text.splitlines():
                if line.startswith("FAIL "):
                    print(line, file=sys.stderr)

    print(f"unknown_outputs = {unknown}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
