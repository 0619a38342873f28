import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cost  # noqa: E402


def run(folder, start, seconds):
    folder.mkdir(parents=True)
    for name, stamp in (("run.sp", start), ("run.log", start + seconds / 2), ("post.log", start + seconds)):
        path = folder / name
        path.write_text("x")
        os.utime(path, (stamp, stamp))


def test_tally_of_known_runs(tmp_path):
    run(tmp_path / "vga/spec/ac/typical", 1000, 4)
    run(tmp_path / "vga/spec/ac/typical_sample_1", 2000, 6)
    run(tmp_path / "vga/spec/p1db/slow_cold", 3000, 120)
    run(tmp_path / "vga/faults/width/run/spec/ac/fast_hot", 4000, 5)
    run(tmp_path / "vga_crossed/spec/p1db/mos_sf_typical", 5000, 60)
    (tmp_path / "vga_attenuator.extract.vga_attenuator").mkdir()
    totals = cost.tally(tmp_path)
    assert totals == {"ac": [3, pytest.approx(15)], "p1db": [2, pytest.approx(180)]}


def test_table_puts_the_costliest_first_in_both_orders(tmp_path):
    for first, second in ((10, 300), (300, 10)):
        text = cost.table({"ac": [1, first], "dc": [1, second]})
        rows = text.split("\n")[2:4]
        assert rows[0].startswith("| `dc`" if second > first else "| `ac`")
        assert text.split("\n")[-1] == "| all benches | 2 | 5.2 |"


def test_empty_root_fails(tmp_path):
    with pytest.raises(cost.CostError):
        cost.tally(tmp_path)
    assert cost.main([str(tmp_path / "absent")]) == 1


def test_run_with_one_file_fails(tmp_path):
    folder = tmp_path / "vga/spec/ac/typical"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("x")
    with pytest.raises(cost.CostError):
        cost.tally(tmp_path)
