"""Tests of the run-time sum of a signoff run."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import signoff_cost  # noqa: E402


def make_run(folder, first, last):
    folder.mkdir(parents=True)
    for name, stamp in (("deck.sp", first), ("run.log", last)):
        path = folder / name
        path.write_text("x")
        os.utime(path, (stamp, stamp))


def test_sum_and_longest(tmp_path):
    print("signoff_cost: two benches, three runs, summed and ranked")
    make_run(tmp_path / "wakeup" / "tt", 1000.0, 1600.0)
    make_run(tmp_path / "wakeup" / "ff_hot", 1000.0, 1300.0)
    make_run(tmp_path / "trim" / "tt", 1000.0, 1036.0)
    found = signoff_cost.runs(tmp_path)
    assert found[("wakeup", "tt")] == pytest.approx(600.0)
    text = signoff_cost.report(found)
    assert "sum of run times 15.6 min" in text
    assert text.index("wakeup/tt: 10.0 min") < text.index("wakeup/ff_hot: 5.0 min")


def test_empty_folders_fail(tmp_path):
    print("signoff_cost: no benches, or a run folder with one file, fails")
    with pytest.raises(ValueError, match="no bench folders"):
        signoff_cost.runs(tmp_path)
    (tmp_path / "trim" / "tt").mkdir(parents=True)
    (tmp_path / "trim" / "tt" / "deck.sp").write_text("x")
    with pytest.raises(ValueError, match="fewer than two files"):
        signoff_cost.runs(tmp_path)
    assert signoff_cost.main([str(tmp_path / "missing")]) == 1
