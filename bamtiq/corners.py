# ----------------------------------------------------------------------------
# corners.py : corner table and kit model lines
# ----------------------------------------------------------------------------
import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "bamtiq.limits.toml"


def pdk_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not models.is_dir():
        raise RuntimeError(f"kit models not found at {models}")
    return models


def corner_table(path=LIMITS):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    table = {}
    for corner in data["corner"]:
        table[corner["name"]] = corner
    return table


def header(corner, mismatch=False, process=None):
    """Model and condition lines for one corner, as signoff writes them."""
    models = pdk_models()
    process = process or corner["process"]
    suffix = "_mismatch" if mismatch else ""
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}{suffix}",
        f".lib {models}/cornerMOShv.lib mos_{process}{suffix}",
        f".lib {models}/cornerRES.lib res_{res}{suffix}",
        f".lib {models}/cornerCAP.lib cap_{cap}{suffix}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for key, value in corner.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"
