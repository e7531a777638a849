# ----------------------------------------------------------------------------
# spice.py : ngspice batch runs and raw file reading
# ----------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

import numpy
from spicelib import RawRead


class SimulationError(RuntimeError):
    pass


def spiceinit(folder):
    """One-thread start-up file with the kit's compiled models."""
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        if not (osdi / name).is_file():
            raise SimulationError(f"missing kit model {osdi / name}")
        lines.append(f"osdi {osdi / name}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, name="run", timeout=1800):
    """Run one deck in batch mode and return its raw file and log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck_path = folder / f"{name}.sp"
    raw_path = folder / f"{name}.raw"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    if raw_path.exists():
        raw_path.unlink()
    env = dict(os.environ, HOME=str(folder))
    result = subprocess.run(["ngspice", "-b", "-r", raw_path.name, deck_path.name],
                            cwd=folder, capture_output=True, text=True,
                            timeout=timeout, env=env)
    log_path.write_text(result.stdout + result.stderr)
    check_log(result.stdout + result.stderr, result.returncode, log_path)
    return raw_path, result.stdout


# A 'singular matrix' warning alone is not fatal: gmin stepping often follows
# it and completes, and a run that stays singular ends in one of these.
FATAL = re.compile(r"(^Error|error:|Timestep too small|"
                   r"simulation\(s\) aborted|could not find a valid modelname|"
                   r"unknown subckt|Too many iterations without convergence)",
                   re.IGNORECASE | re.MULTILINE)


def check_log(text, returncode, where):
    if returncode != 0:
        raise SimulationError(f"ngspice exited {returncode}, see {where}")
    match = FATAL.search(text)
    if match:
        raise SimulationError(f"ngspice reported '{match.group(0)}', see {where}")


def read_raw(path, traces=None):
    """Read an ngspice raw file into a dict of numpy arrays.

    spicelib does the parsing. A file that ends early, or whose header does not
    match its data, raises SimulationError instead of returning short vectors.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"raw file {path} is missing")
    try:
        raw = RawRead(str(path), traces_to_read=traces or "*", dialect="ngspice", verbose=False)
    except Exception as failure:
        raise SimulationError(f"raw file {path} cannot be read: {failure}") from failure
    points = raw.get_len()
    expected = int(raw.raw_params.get("No. Points", points))
    if points != expected or points == 0:
        raise SimulationError(f"raw file {path} holds {points} of {expected} points")
    names = raw.get_trace_names()
    data = {}
    for trace in names:
        wave = numpy.asarray(raw.get_trace(trace).get_wave(0))
        if wave.size != points or not numpy.all(numpy.isfinite(numpy.real(wave))):
            raise SimulationError(f"raw file {path}: trace {trace} is damaged")
        data[trace.lower()] = wave
    return data
