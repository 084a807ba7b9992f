import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "measure_rrl.py"
sys.path.insert(0, str(SCRIPT.parent))

import measure_rrl  # noqa: E402

VDD = 1.2
CHOP = 20e-6
CAL_FALL = 10e-6
STEP = 362e-6
STOP = 420e-6
RELEASE = 40e-6  # second clk_chop rise after cal falls
RESIDUAL = 0.3e-3
BEYOND = 3e-3


# Synthetic records

def loop_output(t, sign, gain=34.0, own=-0.25e-3, tau=45e-6, floor=0.0, reach=1.3e-3):
    """outp - outn of a first-order loop: a square wave whose size per period follows the residual."""
    release = RELEASE
    size = np.empty_like(t)
    for i, time in enumerate(t):
        k = int(time // CHOP)
        begin = k * CHOP
        if begin < release:
            size[i] = gain * (sign * RESIDUAL + own)
        elif time < STEP:
            size[i] = gain * (sign * RESIDUAL + own) * math.exp(-(begin - release) / tau) + floor
        else:
            size[i] = gain * (sign * BEYOND + own - sign * reach)
    phase = (t % CHOP) < CHOP / 2
    return np.where(phase, size / 2, -size / 2)


def write_run(path, sign, release=RELEASE, **loop):
    t = np.concatenate(([0.0], np.arange(10e-9, STOP, 50e-9)))
    output = loop_output(t, sign, **loop)
    chop = np.where((t % CHOP) < CHOP / 2, VDD, 0.0)
    cal = np.where(t < CAL_FALL, VDD, 0.0)
    run = np.where(t < release + 2e-9, 0.0, VDD)
    with open(path, "w") as handle:
        handle.write("time v(outp) v(outn) v(clk_chop) v(cal) v(xdut.xrrl.run)\n")
        for row in zip(t, 0.6 + output / 2, 0.6 - output / 2, chop, cal, run):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def figures(tmp_path, plus=None, minus=None, extra=()):
    plus = plus or {}
    minus = minus or {}
    p = write_run(tmp_path / "plus.txt", 1, **plus)
    m = write_run(tmp_path / "minus.txt", -1, **minus)
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "loop", str(p), str(m), "--residual", str(RESIDUAL), "--beyond", str(BEYOND),
         "--tail", "1", *extra],
        capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


# Known answers

def test_known_loop(tmp_path):
    values = figures(tmp_path, plus={"floor": 0.05e-3}, minus={"floor": -0.2e-3})
    assert values["tau_us"] == pytest.approx(45, rel=0.02)
    assert values["gain_vv"] == pytest.approx(34, rel=0.01)
    assert values["own_residual_mv"] == pytest.approx(-0.25, abs=1e-3)
    decayed = 34 * 0.55e-3 * math.exp(-15 * CHOP / 45e-6)
    assert values["square_mvpp"] == pytest.approx((0.2e-3 + decayed) * 1e3, rel=0.01)
    assert values["range_mv"] == pytest.approx(1.3, rel=0.01)


def test_tau_twice_as_long(tmp_path):
    values = figures(tmp_path, plus={"tau": 90e-6}, minus={"tau": 90e-6})
    assert values["tau_us"] == pytest.approx(90, rel=0.02)


def test_range_takes_the_smaller_side(tmp_path):
    values = figures(tmp_path, plus={"reach": 1.1e-3}, minus={"reach": 2.2e-3})
    assert values["range_mv"] == pytest.approx(1.1, rel=0.01)
    values = figures(tmp_path, plus={"reach": 2.2e-3}, minus={"reach": 1.1e-3})
    assert values["range_mv"] == pytest.approx(1.1, rel=0.01)


def test_worst_square_in_both_orders(tmp_path):
    one = figures(tmp_path, plus={"floor": 0.4e-3, "tau": 25e-6}, minus={"floor": -0.1e-3, "tau": 25e-6})
    two = figures(tmp_path, plus={"floor": 0.1e-3, "tau": 25e-6}, minus={"floor": -0.4e-3, "tau": 25e-6})
    assert one["square_mvpp"] == pytest.approx(0.4, rel=0.01)
    assert two["square_mvpp"] == pytest.approx(0.4, rel=0.01)


def test_growing_difference_fails(tmp_path):
    p = write_run(tmp_path / "plus.txt", 1, tau=-200e-6)
    m = write_run(tmp_path / "minus.txt", -1, tau=-200e-6)
    with pytest.raises(measure_rrl.MeasureError):
        measure_rrl.measure(measure_rrl.read_waves(p, measure_rrl.COLUMNS),
                            measure_rrl.read_waves(m, measure_rrl.COLUMNS),
                            RESIDUAL, BEYOND, 15, 15, 1)


def test_correction_the_wrong_way_reads_negative(tmp_path):
    values = figures(tmp_path, plus={"reach": -1.3e-3}, minus={"reach": -1.3e-3})
    assert values["range_mv"] == pytest.approx(-1.3, rel=0.01)


def test_runs_of_one_sign_fail(tmp_path):
    p = write_run(tmp_path / "plus.txt", 1)
    m = write_run(tmp_path / "minus.txt", 1)
    result = subprocess.run([sys.executable, str(SCRIPT), "loop", str(p), str(m), "--residual", str(RESIDUAL),
                             "--beyond", str(BEYOND), "--tail", "1"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "does not follow" in result.stderr


# Bad input

def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), "loop", *map(str, args), "--residual", str(RESIDUAL),
                           "--beyond", str(BEYOND)], capture_output=True, text=True)


def test_missing_file_fails(tmp_path):
    p = write_run(tmp_path / "plus.txt", 1)
    result = run_script(p, tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert result.stdout == ""


def test_garbled_line_fails(tmp_path):
    p = write_run(tmp_path / "plus.txt", 1)
    m = write_run(tmp_path / "minus.txt", -1)
    lines = m.read_text().splitlines()
    lines[4000] = lines[4000].replace("e", "x", 1)
    m.write_text("\n".join(lines) + "\n")
    result = run_script(p, m)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_column_fails(tmp_path):
    p = write_run(tmp_path / "plus.txt", 1)
    m = tmp_path / "minus.txt"
    m.write_text("\n".join(" ".join(line.split()[:5]) for line in p.read_text().splitlines()) + "\n")
    result = run_script(p, m)
    assert result.returncode != 0
    assert "no column xdut.xrrl.run" in result.stderr


def test_early_release_fails(tmp_path):
    p = write_run(tmp_path / "plus.txt", 1, release=20e-6)
    m = write_run(tmp_path / "minus.txt", -1, release=20e-6)
    result = run_script(p, m)
    assert result.returncode != 0
    assert "less than one chopping period" in result.stderr


def test_no_release_fails(tmp_path):
    p = write_run(tmp_path / "plus.txt", 1, release=1)
    m = write_run(tmp_path / "minus.txt", -1, release=1)
    result = run_script(p, m)
    assert result.returncode != 0
    assert "never released" in result.stderr


def test_short_record_fails(tmp_path):
    p = write_run(tmp_path / "plus.txt", 1)
    m = tmp_path / "minus.txt"
    m.write_text("\n".join(p.read_text().splitlines()[:5000]) + "\n")
    result = run_script(p, m)
    assert result.returncode != 0

