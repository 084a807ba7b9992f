"""Table of the trim drift runs from each seed's ngspice log."""

import sys
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPOSITORY / "scripts" / "tables"))

import drift_table  # noqa: E402

LOG = """Circuit: vouchop trim drift
code = 37
offset_after_27_mv = 0.121
offset_held_m40_mv = -0.35
offset_held_85_mv = 0.62
offset_held_27_mv = 0.125
"""


def seed(folder, number, text):
    run = folder / f"tt_sample_{number}"
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


def table(folder, tmp_path):
    output = tmp_path / "drift.md"
    status = drift_table.main([str(folder), "-o", str(output), "--run", "a test run"])
    return status, output.read_text()


def test_rows_in_seed_order_with_the_worst_end(tmp_path):
    runs = tmp_path / "runs"
    seed(runs, 10, LOG.replace("0.62", "-0.05"))
    seed(runs, 2, LOG)
    status, text = table(runs, tmp_path)
    assert status == 0
    rows = [line for line in text.splitlines() if line.startswith("| ") and line[2].isdigit()]
    assert rows[0].startswith("| 2 | 37 | 0.121 | -0.350 | 0.620 | 0.125 | 21.1 |")
    assert rows[1].startswith("| 10 | 37 | 0.121 | -0.350 | -0.050 | 0.125 | 11.9 |")


def test_a_missing_figure_fails(tmp_path):
    runs = tmp_path / "runs"
    seed(runs, 1, LOG)
    seed(runs, 2, LOG.replace("offset_held_85_mv = 0.62\n", ""))
    status, text = table(runs, tmp_path)
    assert status == 1
    assert "no offset_held_85_mv" in text


def test_a_garbled_figure_fails(tmp_path):
    runs = tmp_path / "runs"
    seed(runs, 1, LOG.replace("= -0.35", "= -0.3x5"))
    status, _ = table(runs, tmp_path)
    assert status == 1


def test_no_runs_fail(tmp_path):
    (tmp_path / "runs").mkdir()
    status = drift_table.main([str(tmp_path / "runs"), "-o", str(tmp_path / "drift.md"), "--run", "x"])
    assert status == 1
