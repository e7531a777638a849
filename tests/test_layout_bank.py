# ----------------------------------------------------------------------------
# test_layout_bank.py : drawn bank follows the netlist
# ----------------------------------------------------------------------------
import re

import pytest

from bamtiq import devices
from conftest import CASES
from layout import tiq_bank

NETLIST = CASES.parent.parent / "netlist" / "tiq_bank.spice"


def scaled(path, factor, length):
    """Today's bank with the second stage scaled and every L changed."""
    lines = []
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("x") and "sg13_lv_" in line:
            name, drain, gate, source, bulk, model = words[:6]
            width = float(re.search(r" w=([0-9.]+)u", line).group(1))
            if name.endswith("b"):
                width = max(round(width * factor, 2), devices.WIDTH_MIN_UM)
            line = devices.mos(name[1:], model[-4:], drain, gate, source, bulk, width, length)
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return path


def drawn(layout, top):
    """(slice name, PCell name, w, l, ng) of every device in the drawing."""
    found = []
    for instance in top.each_inst():
        piece = instance.cell
        for inner in piece.each_inst():
            params = inner.cell.pcell_parameters_by_name()
            found.append((piece.name, inner.cell.basic_name(), params["w"], params["l"], params["ng"]))
    return found


@pytest.mark.parametrize("factor, length", [(1.0, 0.5), (0.5, 0.25)])
def test_every_device_drawn(factor, length, tmp_path):
    path = scaled(tmp_path / "tiq_bank.spice", factor, length)
    ports, parsed = tiq_bank.read_devices(path)
    layout, top, frame = tiq_bank.draw(path)
    found = drawn(layout, top)
    assert len({name for name, *_ in found}) == 17
    working = sorted((kind, f"{w:.3f}u", f"{l:.3f}u", str(ng)) for _, kind, _, _, _, w, l, ng in parsed)
    inner = sorted((kind, w, l, ng) for name, kind, w, l, ng in found if not name.startswith("tiq_dummy"))
    assert inner == working
    assert len(found) == len(parsed) + 8
    labels = {t.text_string for t in top.shapes(layout.layer(8, 25)).each()}
    labels |= {t.text_string for t in top.shapes(layout.layer(10, 25)).each()}
    labels |= {t.text_string for t in top.shapes(layout.layer(30, 25)).each()}
    assert labels == set(ports)


def test_slices_ordered_by_threshold(tmp_path):
    path = scaled(tmp_path / "tiq_bank.spice", 1.0, 0.5)
    layout, top, frame = tiq_bank.draw(path)
    places = {}
    for text in top.shapes(layout.layer(10, 25)).each():
        places[text.text_string] = text.text_pos.x
    order = sorted(places, key=places.get)
    assert order == [f"t{k}" for k in range(1, 16)]
    assert all(round(places[f"t{k}"] - places["t1"]) == round((k - 1) * frame.pitch * 1000) for k in range(1, 16))


def test_shuffled_netlist_keeps_order(tmp_path):
    text = scaled(tmp_path / "ordered.spice", 1.0, 0.5).read_text()
    blocks = text.split("\n\n")
    comparators = [b for b in blocks if b.startswith("* comparator")]
    others = [b for b in blocks if not b.startswith("* comparator")]
    path = tmp_path / "shuffled.spice"
    path.write_text("\n\n".join(others[:-1] + comparators[::-1] + others[-1:]))
    layout, top, frame = tiq_bank.draw(path)
    places = {t.text_string: t.text_pos.x for t in top.shapes(layout.layer(10, 25)).each()}
    assert sorted(places, key=places.get) == [f"t{k}" for k in range(1, 16)]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        tiq_bank.draw(tmp_path / "absent.spice")


def test_broken_comparator_fails(tmp_path):
    text = scaled(tmp_path / "whole.spice", 1.0, 0.5).read_text()
    path = tmp_path / "broken.spice"
    path.write_text("\n".join(l for l in text.splitlines() if not l.startswith("xp7b")))
    with pytest.raises(tiq_bank.LayoutError):
        tiq_bank.draw(path)
