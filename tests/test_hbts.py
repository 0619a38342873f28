import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import hbts  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def test_terminals_follow_the_hierarchy():
    found = hbts.terminals([CASES / "hbt_toy.spice"])
    assert found == [
        ("xdut.xmid.xleaf.xq1", "outp", "xdut.xmid.emit"),
        ("xdut.xmid.xleaf.xq2", "outp", "xdut.xmid.xleaf.tail"),
        ("xdut.xmid.xq3", "inp", "vss"),
    ]


def test_missing_top_fails():
    with pytest.raises(ValueError):
        hbts.terminals([CASES / "hbt_toy.spice"], top="nokit")


def test_committed_save_list_is_current():
    committed = (ROOT / "benches" / "hbt_nodes.spice").read_text().split("\n")
    assert committed[:-1] == hbts.save_lines()
