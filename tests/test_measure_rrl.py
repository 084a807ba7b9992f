import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts" / "measure"))

import measure_rrl  # noqa: E402

VDD = 1.2
CHOP = 20e-6
CAL_FALL = 10e-6
HELD_CHANGE = 40e-6
RELEASE = 60e-6
CHANGE = 360e-6
STOP = 661e-6
OPEN = 34.0
OWN = -0.1e-3
GRID = 50e-9


# Synthetic records

def samples(t):
    return np.round(t / GRID).astype(int), round(CHOP / GRID)


def periods_of(t):
    index, period = samples(t)
    return index // period * CHOP


def halves(t):
    index, period = samples(t)
    return np.where(index % period < period // 2, 0.5, -0.5)


def placed_of(t, held, first, second, change):
    # Each change comes 10 ns after its clk_chop rise, as in the benches
    return np.where(t < HELD_CHANGE + 10e-9, held, np.where(t < change + 10e-9, first, second))


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def grid(stop):
    return np.arange(0, stop, GRID)


def logic(t, release):
    return {
        "v(clk_chop)": VDD * (halves(t + GRID) + 0.5),
        "v(cal)": np.where(t < CAL_FALL, VDD, 0.0),
    }, np.where(t < release + 2e-9, 0.0, VDD)


def loop_record(path, first=0.3e-3, second=-0.3e-3, held=None, gains=(500.0, 800.0), tau=25e-6,
                tau_change=None, release=RELEASE, change=CHANGE, stop=STOP):
    """A first-order loop: each sign's square wave decays from its open-loop size to that over its gain."""
    t = grid(stop)
    held = -first if held is None else held
    start = periods_of(t)
    placed = placed_of(t, held, first, second, change)
    floor_first = OPEN * (first + OWN) / gains[0]
    floor_second = OPEN * (second + OWN) / gains[1]
    after_release = np.exp(np.clip(-(start - release) / tau, -700, 700))
    after_change = np.exp(np.clip(-(start - change) / (tau_change or tau), -700, 700))
    size = np.where(
        start < release, OPEN * (placed + OWN),
        np.where(start < change,
                 floor_first + (OPEN * (first + OWN) - floor_first) * after_release,
                 floor_second + (OPEN * (second - first) - floor_second) * after_change))
    output = size * halves(t)
    columns, run = logic(t, release)
    return write(path, {"time": t, "v(outp)": 0.6 + output / 2, "v(outn)": 0.6 - output / 2, **columns,
                        "v(xdut.xrrl.run)": run, "placed": placed})


def expected_square(first, second, gains, tau, period=15):
    """The square wave of the record above over the given period after the release and after the change."""
    values = []
    for residual, start, gain in ((first, OPEN * (first + OWN), gains[0]), (second, OPEN * (second - first), gains[1])):
        floor = OPEN * (residual + OWN) / gain
        values.append(abs(floor + (start - floor) * math.exp(-(period - 1) * CHOP / tau)))
    return values


def range_record(path, reach=(1.3e-3, 1.1e-3), residual=3e-3, change=160e-6, stop=361e-6):
    """The correction reaches its limit one period after the release and after the change."""
    t = grid(stop)
    start = periods_of(t)
    placed = placed_of(t, -residual, residual, -residual, change)
    correction = np.where(start <= RELEASE, 0.0,
                          np.where(start < change, reach[0], np.where(start < change + CHOP, reach[0], -reach[1])))
    output = OPEN * (placed + OWN - correction) * halves(t)
    columns, run = logic(t, RELEASE)
    return write(path, {"time": t, "v(outp)": 0.6 + output / 2, "v(outn)": 0.6 - output / 2, **columns,
                        "v(xdut.xrrl.run)": run, "placed": placed})


def ramp_record(path, square=0.1e-3, slope=7.5, ramp=(100e-6, 400e-6), stop=401e-6):
    t = grid(stop)
    source = slope * np.clip(t - ramp[0], 0, ramp[1] - ramp[0])
    output = 16 * source + square * halves(t) + 2e-3
    columns, run = logic(t, 40e-6)
    return write(path, {"time": t, "v(outp)": 0.6 + output / 2, "v(outn)": 0.6 - output / 2,
                        "v(inp)": 0.35 + source / 2, "v(inn)": 0.35 - source / 2, **columns,
                        "v(xdut.xamp.xrrl.run)": run})


def expected_settled(first, second, gains):
    """The square wave that each sign settles to, and the loop gain that their change gives."""
    floors = [OPEN * (residual + OWN) / gain for residual, gain in zip((first, second), gains)]
    return floors, OPEN * abs(first - second) / abs(floors[0] - floors[1])


def printed(capsys, *argv):
    status = measure_rrl.main([str(arg) for arg in argv])
    captured = capsys.readouterr()
    assert status == 0, captured.err
    lines = []
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        lines.append((name, float(value)))
    return lines


def figures(capsys, *argv):
    """The printed figures by name, the first value of a name printed twice."""
    values = {}
    for name, value in printed(capsys, *argv):
        values.setdefault(name, value)
    return values


def failure(capsys, *argv):
    status = measure_rrl.main([str(arg) for arg in argv])
    captured = capsys.readouterr()
    assert status != 0
    assert captured.out == ""
    return captured.err


# Loop bench

def test_known_loop(tmp_path, capsys):
    values = figures(capsys, "loop", loop_record(tmp_path / "rrl.txt", gains=(500.0, 500.0)))
    (plus, minus), gain = expected_settled(0.3e-3, -0.3e-3, (500, 500))
    assert gain == pytest.approx(500)
    assert values["tau_us"] == pytest.approx(25, rel=0.01)
    assert values["gain_vv"] == pytest.approx(OPEN, rel=1e-3)
    assert values["own_residual_mv"] == pytest.approx(OWN * 1e3, abs=1e-4)
    assert values["open_plus_mvpp"] == pytest.approx(OPEN * (0.3e-3 + OWN) * 1e3, rel=1e-3)
    assert values["open_minus_mvpp"] == pytest.approx(OPEN * (-0.3e-3 + OWN) * 1e3, rel=1e-3)
    assert values["settled_plus_mvpp"] == pytest.approx(plus * 1e3, abs=1e-3)
    assert values["settled_minus_mvpp"] == pytest.approx(minus * 1e3, abs=1e-3)
    assert values["loop_gain"] == pytest.approx(500, rel=0.01)
    assert values["square_mvpp"] == pytest.approx(max(expected_square(0.3e-3, -0.3e-3, (500, 500), 25e-6)) * 1e3,
                                                  rel=0.01)


def test_tau_after_the_release_and_after_the_change(tmp_path, capsys):
    lines = printed(capsys, "loop", loop_record(tmp_path / "rrl.txt", tau=25e-6, tau_change=50e-6))
    taus = [value for name, value in lines if name == "tau_us"]
    assert taus == [pytest.approx(25, rel=0.01), pytest.approx(50, rel=0.01)]


def test_square_is_the_fifteenth_period(tmp_path, capsys):
    # A slow decay that is still far from its floor, so the periods either side differ by a third
    values = figures(capsys, "loop", loop_record(tmp_path / "rrl.txt", tau=60e-6))
    assert values["tau_us"] == pytest.approx(60, rel=0.01)
    assert values["square_mvpp"] == pytest.approx(max(expected_square(0.3e-3, -0.3e-3, (500, 800), 60e-6)) * 1e3,
                                                  rel=0.01)
    for period in (14, 16):
        assert values["square_mvpp"] != pytest.approx(
            max(expected_square(0.3e-3, -0.3e-3, (500, 800), 60e-6, period)) * 1e3, rel=0.1)


def test_slow_decay_still_reads_its_gain(tmp_path, capsys):
    # At 60 us the decay left over the fifteenth period outweighs the floor, and the extrapolation
    # from the last three periods still finds the floor
    values = figures(capsys, "loop", loop_record(tmp_path / "rrl.txt", tau=60e-6, gains=(400.0, 400.0)))
    assert values["loop_gain"] == pytest.approx(400, rel=0.02)


def test_low_gain_reads_low(tmp_path, capsys):
    values = figures(capsys, "loop", loop_record(tmp_path / "rrl.txt", gains=(200.0, 200.0)))
    assert values["loop_gain"] == pytest.approx(200, rel=0.01)


def test_gains_that_differ_by_sign(tmp_path, capsys):
    one = figures(capsys, "loop", loop_record(tmp_path / "one.txt", gains=(200.0, 900.0)))
    two = figures(capsys, "loop", loop_record(tmp_path / "two.txt", gains=(900.0, 200.0)))
    assert one["loop_gain"] == pytest.approx(expected_settled(0.3e-3, -0.3e-3, (200, 900))[1], rel=0.01)
    assert two["loop_gain"] == pytest.approx(expected_settled(0.3e-3, -0.3e-3, (900, 200))[1], rel=0.01)


def test_settled_change_below_the_resolution(tmp_path, capsys):
    # The settled square waves differ by 0.02 uV, so the change counts as the 10 uVpp resolution
    values = figures(capsys, "loop", loop_record(tmp_path / "rrl.txt", gains=(1e6, 1e6)))
    assert values["loop_gain"] == pytest.approx(OPEN * 0.6e-3 / measure_rrl.RESOLUTION, rel=0.01)


def test_worse_square_in_both_orders(tmp_path, capsys):
    one = figures(capsys, "loop", loop_record(tmp_path / "one.txt", gains=(50.0, 2000.0)))
    two = figures(capsys, "loop", loop_record(tmp_path / "two.txt", gains=(2000.0, 50.0)))
    plus, minus = OPEN * 0.2e-3 / 50 * 1e3, OPEN * 0.4e-3 / 50 * 1e3
    assert one["square_mvpp"] == pytest.approx(plus, rel=0.01)
    assert two["square_mvpp"] == pytest.approx(minus, rel=0.01)


def test_minus_first(tmp_path, capsys):
    values = figures(capsys, "loop", loop_record(tmp_path / "rrl.txt", first=-0.3e-3, second=0.3e-3,
                                                 gains=(700.0, 350.0)))
    (minus, plus), gain = expected_settled(-0.3e-3, 0.3e-3, (700, 350))
    assert values["settled_minus_mvpp"] == pytest.approx(minus * 1e3, abs=1e-3)
    assert values["settled_plus_mvpp"] == pytest.approx(plus * 1e3, abs=1e-3)
    assert values["loop_gain"] == pytest.approx(gain, rel=0.02)


def test_growing_loop_fails(tmp_path, capsys):
    error = failure(capsys, "loop", loop_record(tmp_path / "rrl.txt", tau=-200e-6))
    assert "decay" in error or "above" in error


def test_loop_that_leaves_more_than_it_found(tmp_path, capsys):
    values = figures(capsys, "loop", loop_record(tmp_path / "rrl.txt", gains=(0.5, 800.0)))
    assert values["loop_gain"] == pytest.approx(expected_settled(0.3e-3, -0.3e-3, (0.5, 800))[1], rel=0.01)
    assert values["loop_gain"] < 2


def test_same_residual_in_both_held_periods_fails(tmp_path, capsys):
    error = failure(capsys, "loop", loop_record(tmp_path / "rrl.txt", held=0.3e-3))
    assert "another placed residual" in error


def test_change_before_fifteen_periods_fails(tmp_path, capsys):
    error = failure(capsys, "loop", loop_record(tmp_path / "rrl.txt", change=340e-6))
    assert "before the 15 periods" in error


def test_change_inside_a_period_fails(tmp_path, capsys):
    error = failure(capsys, "loop", loop_record(tmp_path / "rrl.txt", change=370e-6))
    assert "inside" in error


def test_no_sign_change_fails(tmp_path, capsys):
    error = failure(capsys, "loop", loop_record(tmp_path / "rrl.txt", second=0.3e-3))
    assert "record ends" in error


def test_short_record_fails(tmp_path, capsys):
    error = failure(capsys, "loop", loop_record(tmp_path / "rrl.txt", stop=640e-6))
    assert "record ends" in error


def test_early_release_fails(tmp_path, capsys):
    error = failure(capsys, "loop", loop_record(tmp_path / "rrl.txt", release=20e-6))
    assert "less than one chopping period" in error


def test_no_release_fails(tmp_path, capsys):
    error = failure(capsys, "loop", loop_record(tmp_path / "rrl.txt", release=1.0))
    assert "never released" in error


# Range bench

def test_known_range(tmp_path, capsys):
    values = figures(capsys, "range", range_record(tmp_path / "range.txt"))
    assert values["range_plus_mv"] == pytest.approx(1.3, rel=0.01)
    assert values["range_minus_mv"] == pytest.approx(1.1, rel=0.01)
    assert values["range_mv"] == pytest.approx(1.1, rel=0.01)
    assert values["own_residual_mv"] == pytest.approx(OWN * 1e3, abs=1e-4)


def test_range_takes_the_smaller_side_in_both_orders(tmp_path, capsys):
    one = figures(capsys, "range", range_record(tmp_path / "one.txt", reach=(1.1e-3, 2.2e-3)))
    two = figures(capsys, "range", range_record(tmp_path / "two.txt", reach=(2.2e-3, 1.1e-3)))
    assert one["range_mv"] == pytest.approx(1.1, rel=0.01)
    assert two["range_mv"] == pytest.approx(1.1, rel=0.01)


def test_correction_the_wrong_way_reads_negative(tmp_path, capsys):
    values = figures(capsys, "range", range_record(tmp_path / "range.txt", reach=(-1.3e-3, -1.2e-3)))
    assert values["range_plus_mv"] == pytest.approx(-1.3, rel=0.01)
    assert values["range_minus_mv"] == pytest.approx(-1.2, rel=0.01)
    assert values["range_mv"] == pytest.approx(-1.3, rel=0.01)


def test_range_without_the_second_sign_fails(tmp_path, capsys):
    error = failure(capsys, "range", range_record(tmp_path / "range.txt", change=400e-6))
    assert "record ends" in error


# Ramp bench

def test_ramp_removed(tmp_path, capsys):
    values = figures(capsys, "ramp", ramp_record(tmp_path / "ramp.txt"), "--ramp", 100e-6, 400e-6)
    assert values["square_mvpp"] == pytest.approx(0.1, rel=0.01)
    assert values["ramp_mv_per_ms"] == pytest.approx(7.5, rel=0.01)


def test_ramp_square_of_either_sign(tmp_path, capsys):
    values = figures(capsys, "ramp", ramp_record(tmp_path / "ramp.txt", square=-0.25e-3), "--ramp", 100e-6, 400e-6)
    assert values["square_mvpp"] == pytest.approx(0.25, rel=0.01)


def test_ramp_alone_reads_no_square(tmp_path, capsys):
    # Read half period against half period, this ramp alone would be a 1.2 mVpp square wave
    values = figures(capsys, "ramp", ramp_record(tmp_path / "ramp.txt", square=0.0), "--ramp", 100e-6, 400e-6)
    assert abs(values["square_mvpp"]) < 1e-3


def test_flat_input_fails(tmp_path, capsys):
    error = failure(capsys, "ramp", ramp_record(tmp_path / "ramp.txt", slope=0.0), "--ramp", 100e-6, 400e-6)
    assert "does not ramp" in error


def test_ramp_that_stops_early_fails(tmp_path, capsys):
    error = failure(capsys, "ramp", ramp_record(tmp_path / "ramp.txt", ramp=(100e-6, 360e-6)),
                    "--ramp", 100e-6, 400e-6)
    assert "does not ramp" in error


def test_ramp_too_short_fails(tmp_path, capsys):
    error = failure(capsys, "ramp", ramp_record(tmp_path / "ramp.txt"), "--ramp", 340e-6, 400e-6)
    assert "fewer than 5" in error


def test_ramp_record_that_ends_early_fails(tmp_path, capsys):
    error = failure(capsys, "ramp", ramp_record(tmp_path / "ramp.txt", stop=390e-6), "--ramp", 100e-6, 400e-6)
    assert "before the ramp does" in error


def test_ramp_before_the_release_fails(tmp_path, capsys):
    error = failure(capsys, "ramp", ramp_record(tmp_path / "ramp.txt"), "--ramp", 20e-6, 400e-6)
    assert "before the loop's release" in error


# Bad input

def test_missing_file_fails(tmp_path, capsys):
    error = failure(capsys, "loop", tmp_path / "absent.txt")
    assert "cannot read" in error


def test_missing_column_fails(tmp_path, capsys):
    path = loop_record(tmp_path / "rrl.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    error = failure(capsys, "loop", path)
    assert "no column placed" in error


def test_garbled_line_fails(tmp_path, capsys):
    path = loop_record(tmp_path / "rrl.txt")
    lines = path.read_text().splitlines()
    lines[4000] = lines[4000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    error = failure(capsys, "loop", path)
    assert "line 4001" in error


def test_truncated_range_record_fails(tmp_path, capsys):
    path = range_record(tmp_path / "range.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:3000]) + "\n")
    failure(capsys, "range", path)
