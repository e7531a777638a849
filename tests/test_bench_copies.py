# ----------------------------------------------------------------------------
# test_bench_copies.py : bench copies of the bank's output stages
# ----------------------------------------------------------------------------
"""ff_row and ff_meta are plain decks, so they carry typed copies of the
bank's restoring stages. These tests hold the copies to the bank netlist."""
import re

import pytest

from bamtiq import bench_ff_junction, corners

BENCHES = corners.ROOT / "benches"


def size(parameters, name):
    match = re.search(rf"\b{name}=([0-9.]+)u", parameters)
    if not match:
        raise ValueError(f"no {name} in {parameters}")
    return float(match.group(1))


def row_copies(text):
    """wn, wp and l of each bankbit instance of ff_row.sp in turn, in um."""
    lengths = {size(line, "l") for line in text.splitlines() if line.startswith(("XMN out", "XMP out"))}
    if len(lengths) != 1:
        raise ValueError(f"bankbit lengths {sorted(lengths)}")
    length = lengths.pop()
    copies = {}
    for match in re.finditer(r"^Xs(\d+)\s+t\1\s+vt bankbit k=\1\s+wn=([0-9.]+)u wp=([0-9.]+)u\s*$", text, re.M):
        copies[int(match.group(1))] = (float(match.group(2)), float(match.group(3)), length)
    return [value for k in sorted(copies) for value in copies[k]]


def bank_sizes():
    stages = bench_ff_junction.output_stages(bench_ff_junction.BANK.read_text())
    return [value for s in stages
            for value in (size(s["n"][1], "w"), size(s["p"][1], "w"), size(s["n"][1], "l"))]


def test_ff_row_copies_match_the_bank():
    assert row_copies((BENCHES / "ff_row.sp").read_text()) == pytest.approx(bank_sizes())


def test_ff_meta_copy_matches_stage_8():
    text = (BENCHES / "ff_meta.sp").read_text()
    stages = bench_ff_junction.output_stages(bench_ff_junction.BANK.read_text())
    assert re.search(r"^XMN8 t8 u 0\s+0\s+(.*)$", text, re.M).group(1).strip() == " ".join(stages[7]["n"])
    assert re.search(r"^XMP8 t8 u vt vt (.*)$", text, re.M).group(1).strip() == " ".join(stages[7]["p"])


def test_stale_row_copy_is_seen():
    # the widths and length of an earlier bank, as ff_row.sp once held them
    text = (BENCHES / "ff_row.sp").read_text()
    stale = re.sub(r"^(Xs8\s+t8\s+vt bankbit k=8\s+)wn=\S+", r"\1wn=0.41u", text, flags=re.M)
    assert row_copies(stale) != pytest.approx(bank_sizes())
    longer = text.replace("w={wn} l=0.35u", "w={wn} l=0.50u")
    with pytest.raises(ValueError):
        row_copies(longer)


def test_row_copy_count():
    assert len(row_copies((BENCHES / "ff_row.sp").read_text())) == 3 * 15
