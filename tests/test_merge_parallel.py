# ==============================================================================
# test_merge_parallel.py: tests of the extracted-finger merge
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("merge_parallel", ROOT / "layout" / "merge_parallel.py")
merge_parallel = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_parallel)

NETLIST = """* csarray, extracted by Magic
.subckt csarray d1 d2 vb vss
X0 vss vb d1 vss sg13_lv_nmos ad=4.08p pd=24.68u as=2.28p ps=12.38u w=12u l=4u
X1 d1 vb vss vss sg13_lv_nmos ad=2.28p pd=12.38u as=4.08p ps=24.68u w=12u l=4u
X2 d2 vb vss vss sg13_lv_nmos ad=2.28p pd=12.38u as=4.08p ps=24.68u w=12u l=4u
X3 vss vb d1 vss sg13_lv_nmos ad=4.08p pd=24.68u as=2.28p ps=12.38u w=12u l=4u
X4 vss vss vss vss sg13_lv_nmos ad=2.28p pd=12.38u as=4.08p ps=24.68u w=12u l=4u
C0 d1 vb 2.1f
C1 d2 vss 3.5f
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_fingers_of_one_tap_merge_in_both_orientations():
    merged, count, groups = merge_parallel.merge(NETLIST)
    assert (count, groups) == (5, 3)
    rows = {row[1]: row for row in devices(merged)}
    assert rows["d1"][1:5] == ["d1", "vb", "vss", "vss"]
    assert "m=3" in rows["d1"] and "ad=2.28p" in rows["d1"] and "as=4.08p" in rows["d1"]
    assert "m=1" in rows["d2"]


def test_taps_and_dummies_stay_apart():
    merged, _, _ = merge_parallel.merge(NETLIST)
    drains = sorted(row[1] for row in devices(merged))
    assert drains == ["d1", "d2", "vss"]
    total = sum(int(field[2:]) for row in devices(merged) for field in row if field.startswith("m="))
    assert total == 5


def test_capacitors_and_subcircuit_lines_are_kept():
    merged, _, _ = merge_parallel.merge(NETLIST)
    assert "C0 d1 vb 2.1f" in merged and "C1 d2 vss 3.5f" in merged
    assert merged.splitlines()[1] == ".subckt csarray d1 d2 vb vss"
    assert merged.rstrip().endswith(".ends")


def test_existing_multiplier_adds():
    text = NETLIST.replace("X2 d2 vb vss vss sg13_lv_nmos", "X2 d2 vb vss vss sg13_lv_nmos m=4")
    merged, _, _ = merge_parallel.merge(text)
    row = next(row for row in devices(merged) if row[1] == "d2")
    assert "m=4" in row


def test_continuation_lines_join():
    text = NETLIST.replace("X2 d2 vb vss vss sg13_lv_nmos ad=2.28p", "X2 d2 vb vss vss sg13_lv_nmos\n+ ad=2.28p")
    merged, count, groups = merge_parallel.merge(text)
    assert (count, groups) == (5, 3)


@pytest.mark.parametrize("text", [
    "",
    "* nothing\n.subckt csarray d1 vb vss\n.ends\n",
    NETLIST.replace("w=12u l=4u\nX2", "w=12u\nX2"),
    NETLIST.replace("X2 d2 vb vss vss", "X2 d2 vb"),
    "+ w=1u\n",
])
def test_garbled_netlists_fail(text):
    with pytest.raises(merge_parallel.MergeError):
        merge_parallel.merge(text)


def test_missing_file_fails(tmp_path):
    assert merge_parallel.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
