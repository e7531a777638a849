# ----------------------------------------------------------------------------
# test_layout_rules.py : tie distance and wide-line spacing
# ----------------------------------------------------------------------------
import json
import math

import klayout.db as db
import pytest

from conftest import CASES
from layout import rules

RULE_CASES = sorted((CASES / "layout_rules").glob("*.json"))


def build(rects, path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for name, x0, y0, x1, y1 in rects:
        layer = layout.layer(*rules.LAYERS[name])
        top.shapes(layer).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("case", RULE_CASES, ids=[c.stem for c in RULE_CASES])
@pytest.mark.parametrize("reverse", [False, True])
def test_case(case, reverse, tmp_path):
    data = json.loads(case.read_text())
    rects = data["rects"][::-1] if reverse else data["rects"]
    expect = data["expect"]
    dbu, regions = rules.read(build(rects, tmp_path / "case.gds"))
    far, worst = rules.tie_distance(dbu, regions)
    assert far.count() == expect["lu_b_violations"]
    if expect["lu_b_worst_um"] == "inf":
        assert math.isinf(worst)
    else:
        assert worst == pytest.approx(expect["lu_b_worst_um"], abs=0.02)
    found = sorted({(layer, space) for layer, _, _, space, _, _, _ in rules.wide_spacing(dbu, regions)})
    assert found == sorted(tuple(rule) for rule in expect["wide"])


def test_exit_codes(tmp_path):
    clean = json.loads((CASES / "layout_rules" / "clean.json").read_text())["rects"]
    far = json.loads((CASES / "layout_rules" / "lu_b_far.json").read_text())["rects"]
    assert rules.main([str(build(clean, tmp_path / "clean.gds"))]) == 0
    assert rules.main([str(build(far, tmp_path / "far.gds"))]) == 1


def test_missing_input_fails(tmp_path):
    assert rules.main([str(tmp_path / "absent.gds")]) == 2


def test_garbled_input_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)
    assert rules.main([str(path)]) == 2


def test_empty_layout_fails(tmp_path):
    assert rules.main([str(build([], tmp_path / "empty.gds"))]) == 2
