# ----------------------------------------------------------------------------
# test_model_ok.py : the model's vtiq_ok and its parameter check
# ----------------------------------------------------------------------------
import math
import re
import subprocess

import pytest

from bamtiq import model
from conftest import CASES

RAIL_TAU_NS = 100.0
BAND_V = 0.02
HOLD_NS = 2000.0
# code 31 sits 0.1 V above vddio - dropout_v at vddio 2.6 V, so it drops out
RAIL_31 = 2.3


def parameter_lines():
    lines = ['corner_name = "test";', "rail_centre = 1.2;"]
    for k in range(1, 16):
        lines += [f"transition[{k}] = {0.36 + 0.033 * (k - 1):.4f};", f"slope[{k}] = 0.5;",
                  f"curvature[{k}] = 0.0;", f"resolution_lsb_ns[{k}] = 1.0;",
                  f"resolution_tau_ns[{k}] = 0.4;"]
    for code in range(32):
        rail = RAIL_31 if code == 31 else 1.2 + 0.01 * code
        lines.append(f"rail_at_code[{code}] = {rail:.4f};")
    lines += [f"rail_tau_ns = {RAIL_TAU_NS};", "startup_tau_ns = 200.0;", "dropout_v = 0.4;",
              "ok_level = 0.9;", "ok_rise_vddio = 2.5;", "ok_fall_vddio = 2.3;",
              f"ok_band_v = {BAND_V};", f"ok_hold_ns = {HOLD_NS};", "track_tau_ns = 0.6;", "pedestal_v = -0.004;",
              "pedestal_slope = -0.006;", "noise_v = 0.00007;", "capture_window_ns = 4.65;"]
    return lines


def run(tmp_path, lines):
    (tmp_path / "bamtiq_params.svh").write_text("\n".join(lines) + "\n")
    binary = tmp_path / "ok.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-s", "model_ok", "-o", str(binary),
                    str(CASES / "model_ok.sv"), str(model.MODEL)], check=True)
    return subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=120)


def value(text, name):
    return float(re.search(rf"^{name} = (\S+)", text, re.MULTILINE).group(1))


def test_vtiq_ok_equations(tmp_path):
    result = run(tmp_path, parameter_lines())
    assert result.returncode == 0, result.stdout + result.stderr
    text = result.stdout
    # level flag: rises at ok_rise_vddio plus the hold-off's 2 us of ramp
    # (33 uV a ns step, 66 mV), falls at ok_fall_vddio at once
    assert value(text, "rise_vddio") == pytest.approx(2.5 + 3.3 / 100000.0 * HOLD_NS, abs=1e-3)
    assert value(text, "fall_vddio") == pytest.approx(2.3, abs=1e-3)
    assert value(text, "ok_at_3v3") == 1
    # loop flag holds through a code step and inside the hysteresis
    assert value(text, "ok_after_step") == 1
    assert value(text, "ok_at_2v4") == 1
    # dropout clears it with the level flag set
    assert value(text, "ok_in_dropout") == 0
    # back from 2.2 V toward 2.3 V: within the band after tau ln(0.1 / band),
    # then the hold-off
    assert value(text, "band_delay_ns") == pytest.approx(RAIL_TAU_NS * math.log(0.1 / BAND_V) + HOLD_NS,
                                                         abs=2.0)


@pytest.mark.parametrize("name", ["ok_band_v", "ok_hold_ns", "ok_rise_vddio", "ok_fall_vddio", r"rail_at_code\[7\]",
                                  "corner_name"])
def test_missing_parameter_stops(tmp_path, name):
    lines = [line for line in parameter_lines() if not re.match(rf"{name}\s*=", line)]
    assert len(lines) == len(parameter_lines()) - 1
    result = run(tmp_path, lines)
    assert result.returncode != 0
    assert "not set" in result.stdout + result.stderr


def test_fall_above_rise_stops(tmp_path):
    lines = [line.replace("ok_fall_vddio = 2.3", "ok_fall_vddio = 2.6") for line in parameter_lines()]
    result = run(tmp_path, lines)
    assert result.returncode != 0
