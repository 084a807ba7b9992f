import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "measure" / "measure.py"
sys.path.insert(0, str(SCRIPT.parent))

import measure  # noqa: E402

VDD = 1.2
RAMP = 1e-9
CHOP = 20e-6
CAL = 1e-6
US = 1e-6
TRIM_BITS = ("trim5", "trim4", "trim3", "trim2", "trim1", "trim0")


# Synthetic records

class Record:
    """Waveforms on one irregular time grid that holds every corner of every signal."""

    def __init__(self, stop, seed=1):
        self.stop = stop
        self.knots = [0.0, stop]
        self.signals = {}
        self.rng = np.random.default_rng(seed)

    def pwl(self, name, times, values):
        times = np.asarray(times, dtype=float)
        self.knots.extend(times[(times > 0) & (times < self.stop)])
        self.signals[name] = (times, np.asarray(values, dtype=float))

    def curve(self, name, function):
        self.signals[name] = function

    def dense(self, start, stop, step):
        self.knots.extend(np.arange(start, stop, step))

    def grid(self):
        fill = np.cumsum(self.rng.uniform(20e-9, 400e-9, size=int(self.stop / 20e-9)))
        points = np.concatenate((self.knots, fill[fill < self.stop]))
        return np.unique(points[(points >= 0) & (points <= self.stop)])

    def values(self, t):
        columns = {"time": t}
        for name, signal in self.signals.items():
            if callable(signal):
                columns[name] = signal(t, columns)
            else:
                times, values = signal
                columns[name] = np.interp(t, times, values)
        return columns

    def write(self, path, order, wrap=True):
        columns = self.values(self.grid())
        names = ["time"] + [f"v({name})" if wrap else name for name in order]
        table = np.column_stack([columns["time"]] + [columns[name] for name in order])
        with open(path, "w") as handle:
            handle.write(" ".join(names) + "\n")
            for row in table:
                handle.write(" ".join(f"{x:.17g}" for x in row) + "\n")
        return path


def rise(at, low=0.0, high=VDD):
    """A ramp that passes the threshold exactly at the sample at `at`."""
    return [at - RAMP / 2, at, at + RAMP / 2], [low, (low + high) / 2, high]


def step_up(at):
    times, values = rise(at)
    return [0.0] + times, [0.0] + values


def clock_knots(edges, period, stop):
    times, values = [0.0], [0.0]
    for edge in edges:
        up_times, up_values = rise(edge)
        down_times, down_values = rise(edge + period / 2, VDD, 0.0)
        times += up_times + down_times
        values += up_values + down_values
    return times + [stop], values + [0.0]


def add_startup(record, en_at, ready_at, stop, ready_glitch=False):
    cal_edges = CAL * np.arange(1, int(stop / CAL) - 1)
    record.pwl("en", *step_up(en_at))
    record.pwl("clk_cal", *clock_knots(cal_edges, CAL, stop))
    if ready_at is None:
        record.pwl("ready", [0.0], [0.0])
    elif ready_glitch:
        times, values = step_up(ready_at)
        record.pwl("ready", [0.0, 0.5 * US, 0.5 * US + RAMP, 2 * US, 2 * US + RAMP] + times[1:],
                   [0.0, 0.0, VDD, VDD, 0.0] + values[1:])
    else:
        record.pwl("ready", *step_up(ready_at))


def chop_edge(k):
    return 50 * US + k * CHOP


def chip_record(path, gain=15.9, offset=37e-6, plus=2e-3, minus=-2e-3, ripple=(0.75e-3, 0.9e-3),
                common=0.6012, drift=50.0, flip_edge=13, chop_edges=27, code=41, tau=None,
                en_at=5.3 * US, ready_at=40 * US + 5e-9, bit_levels=None, spike_at=None, tails=(),
                glitch_at=None, back=None):
    """Chip bench: clk_chop rises at 50 us + k * 20 us and the input steps at edge `flip_edge`.

    tails holds (edge, amplitude, tau): an exponential added to the output from that edge to the next.
    back = (time, ripple from then on) changes the square wave once more after the flip.
    """
    stop = chop_edge(chop_edges) - CHOP / 4
    flip = chop_edge(flip_edge)
    start = 45 * US
    record = Record(stop)

    add_startup(record, en_at, ready_at, stop)
    clock_times, clock_values = clock_knots(chop_edge(np.arange(chop_edges)), CHOP, stop)
    if glitch_at is not None:
        # A 1 us pulse in a low half, inserted between two knots of the clock
        at = np.searchsorted(clock_times, glitch_at)
        up_times, up_values = rise(glitch_at)
        down_times, down_values = rise(glitch_at + 1 * US, VDD, 0.0)
        clock_times = clock_times[:at] + up_times + down_times + clock_times[at:]
        clock_values = clock_values[:at] + up_values + down_values + clock_values[at:]
    record.pwl("clk_chop", clock_times, clock_values)
    if back is None:
        record.pwl("ripple", [0.0, flip, flip + RAMP], [ripple[0], ripple[0], ripple[1]])
    else:
        record.pwl("ripple", [0.0, flip, flip + RAMP, back[0], back[0] + RAMP],
                   [ripple[0], ripple[0], ripple[1], ripple[1], back[1]])
    record.pwl("input", [0.0, start, start + RAMP, flip, flip + RAMP], [0.0, 0.0, plus, plus, minus])
    record.pwl("inp", [0.0, start, start + RAMP, flip, flip + RAMP],
               [0.5, 0.5, 0.5 + plus / 2, 0.5 + plus / 2, 0.5 + minus / 2])
    record.pwl("inn", [0.0, start, start + RAMP, flip, flip + RAMP],
               [0.5, 0.5, 0.5 - plus / 2, 0.5 - plus / 2, 0.5 - minus / 2])

    # Output follows the input with an optional first-order lag
    def differential(t, columns):
        if tau is None:
            settled = columns["input"]
        else:
            settled = np.zeros_like(t)
            for at, step in ((start, plus), (flip, minus - plus)):
                late = t > at
                settled[late] += step * (1 - np.exp(-(t[late] - at) / tau))
        square = columns["ripple"] * (2 * columns["clk_chop"] / VDD - 1)
        spike = np.zeros_like(t)
        if spike_at is not None:
            spike[np.abs(t - spike_at) < 0.3 * US] = 5e-3
        for edge, amplitude, decay in tails:
            after = (t > edge) & (t < edge + CHOP / 2)
            spike[after] += amplitude * np.exp(-(t[after] - edge) / decay)
        return gain * (settled + offset) + square + spike

    record.curve("diff", differential)
    record.curve("outp", lambda t, c: common + drift * t + c["diff"] / 2)
    record.curve("outn", lambda t, c: common + drift * t - c["diff"] / 2)
    if tau is not None:
        record.dense(start, start + 20 * tau, tau / 50)
        record.dense(flip, flip + 20 * tau, tau / 50)
    if spike_at is not None:
        record.dense(spike_at - 0.5 * US, spike_at + 0.5 * US, 0.05 * US)
    for edge, _, decay in tails:
        record.dense(edge, edge + 12 * decay, decay / 200)

    # Trim bits walk through a search before ready and hold the code after it
    for i, bit in enumerate(TRIM_BITS):
        final = VDD * ((code >> (5 - i)) & 1)
        if bit_levels and bit in bit_levels:
            final = bit_levels[bit]
        trial = 12 * US + 4 * i * US
        record.pwl(bit, [0.0, trial, trial + RAMP, trial + 4 * US, trial + 4 * US + RAMP],
                   [0.0, 0.0, VDD, VDD, final])

    order = ["outp", "outn", "inp", "inn", "clk_chop", "clk_cal", "en", "ready"] + list(TRIM_BITS)
    record.write(path, order)
    return flip


def chip_expected(gain, offset, plus, minus, ripple, common, drift, flip_edge):
    plus_window = (chop_edge(flip_edge - 10), chop_edge(flip_edge))
    minus_window = (chop_edge(flip_edge + 1), chop_edge(flip_edge + 11))
    cm = common + drift * (sum(plus_window) + sum(minus_window)) / 4
    return {"gain_vv": gain, "offset_uv": offset * 1e6, "ripple_mvpp": 2 * max(ripple) * 1e3,
            "out_cm_mv": cm * 1e3}


def trim_record(path, en_at=5.3 * US, ready_at=12 * US, ready_glitch=False,
                balance=(0.3e-3, -1.7e-3, 0.9e-3, 1.1e-3, -0.4e-3, 0.2e-3),
                before=(3.0e-3, 3.4e-3), after=(0.10e-3, 0.20e-3), wrap=True):
    """Trim bench: bal pulses fall at 20 us + 4 us * i, vos ramps over 1-4 us and 50-58 us."""
    stop = 60 * US
    record = Record(stop)
    add_startup(record, en_at, ready_at, stop, ready_glitch)

    # One early pulse before en, with a large output, which must not count
    falls = [3 * US] + [20 * US + 4 * US * i for i in range(len(balance))]
    outputs = [9e-3] + list(balance)
    bal_times, bal_values, out_times, out_values = [0.0], [0.0], [0.0], [0.0]
    for fall, value in zip(falls, outputs):
        bal_times += [fall - 2 * US, fall - 2 * US + RAMP, fall, fall + RAMP]
        bal_values += [0.0, VDD, VDD, 0.0]
        out_times += [fall - 1 * US, fall + 1 * US]
        out_values += [value, value]
    record.pwl("bal", bal_times + [stop], bal_values + [0.0])
    record.pwl("outd", out_times + [stop], out_values + [0.0])
    record.curve("outp", lambda t, c: 0.6 + c["outd"] / 2)
    record.curve("outn", lambda t, c: 0.6 - c["outd"] / 2)
    record.pwl("strobe", [0.0], [0.0])

    # Offset ramps, sampled much more densely in their first fifth
    record.pwl("vos", [0.0, 1 * US, 4 * US, 50 * US, 58 * US, stop],
               [before[0], before[0], before[1], after[0], after[1], after[1]])
    record.dense(1 * US, 1.6 * US, 2e-9)
    record.dense(50 * US, 51.6 * US, 2e-9)

    record.write(path, ["outp", "outn", "en", "clk_cal", "ready", "bal", "strobe", "vos"], wrap)


TRIM_WINDOWS = ["--before", "1e-6", "4e-6", "--after", "50e-6", "58e-6"]


# Running the script

def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, timeout=120)


def figures(*args):
    result = run(*args)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def fails(*args):
    result = run(*args)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()
    return result.stderr


# Chip mode

@pytest.mark.parametrize("offset", [37e-6, -37e-6])
def test_chip_figures(tmp_path, offset):
    settings = dict(gain=15.9, offset=offset, plus=2e-3, minus=-2e-3, ripple=(0.75e-3, 0.9e-3),
                    common=0.6012, drift=50.0, flip_edge=13)
    flip = chip_record(tmp_path / "chip.txt", **settings)
    got = figures("chip", tmp_path / "chip.txt", "--flip", flip)
    want = chip_expected(**settings)

    assert got["gain_vv"] == pytest.approx(want["gain_vv"], rel=1e-6)
    assert got["offset_uv"] == pytest.approx(want["offset_uv"], abs=1e-3)
    assert got["ripple_mvpp"] == pytest.approx(want["ripple_mvpp"], rel=1e-6)
    assert got["out_cm_mv"] == pytest.approx(want["out_cm_mv"], abs=1e-4)
    assert got["ready_cycles"] == 35
    assert got["code"] == 41


def test_chip_gain_comes_from_the_inputs(tmp_path):
    settings = dict(gain=16.2, offset=-12e-6, plus=1.1e-3, minus=-0.9e-3, ripple=(0.2e-3, 0.1e-3),
                    common=0.59, drift=0.0, flip_edge=14)
    flip = chip_record(tmp_path / "chip.txt", code=6, **settings)
    got = figures("chip", tmp_path / "chip.txt", "--flip", flip)

    assert got["gain_vv"] == pytest.approx(16.2, rel=1e-6)
    assert got["offset_uv"] == pytest.approx(-12.0, abs=1e-3)
    assert got["ripple_mvpp"] == pytest.approx(0.4, rel=1e-6)
    assert got["out_cm_mv"] == pytest.approx(590.0, abs=1e-4)
    assert got["code"] == 6


def test_chip_flip_a_hair_off_the_edge(tmp_path):
    flip = chip_record(tmp_path / "chip.txt")
    on_edge = figures("chip", tmp_path / "chip.txt", "--flip", flip)
    for shift in (-3e-9, 3e-9, 4 * US, -14 * US):
        assert figures("chip", tmp_path / "chip.txt", "--flip", flip + shift) == on_edge

    # Past a quarter period the next edge is taken, and the plus window then holds the step
    late = figures("chip", tmp_path / "chip.txt", "--flip", flip + 6 * US)
    assert late["ripple_mvpp"] > 10 * on_edge["ripple_mvpp"]


def test_chip_window_shift_by_one_period(tmp_path):
    flip = chip_record(tmp_path / "early.txt", tau=1 * US, flip_edge=13)
    early = figures("chip", tmp_path / "early.txt", "--flip", flip)
    flip = chip_record(tmp_path / "late.txt", tau=1 * US, flip_edge=14)
    late = figures("chip", tmp_path / "late.txt", "--flip", flip)

    assert abs(late["offset_uv"] - early["offset_uv"]) < 1.0
    assert abs(late["gain_vv"] / early["gain_vv"] - 1) < 5e-4


def test_chip_discard_removes_the_settling_bias(tmp_path):
    flip = chip_record(tmp_path / "chip.txt", tau=1 * US, offset=37e-6, gain=15.9)
    kept = figures("chip", tmp_path / "chip.txt", "--flip", flip, "--discard", 1)
    raw = figures("chip", tmp_path / "chip.txt", "--flip", flip, "--discard", 0)

    kept_error = abs(kept["offset_uv"] - 37.0)
    raw_error = abs(raw["offset_uv"] - 37.0)
    assert kept_error < 0.1
    assert raw_error > 5.0
    assert abs(kept["gain_vv"] / 15.9 - 1) < 1e-4
    assert abs(raw["gain_vv"] / 15.9 - 1) > 3e-3


@pytest.mark.parametrize("ripple", [(0.75e-3, 0.9e-3), (0.9e-3, 0.75e-3)])
def test_chip_edge_ripple_is_the_larger_window(tmp_path, ripple):
    flip = chip_record(tmp_path / "chip.txt", ripple=ripple)
    got = figures("chip", tmp_path / "chip.txt", "--flip", flip)
    assert got["edge_mvpp"] == pytest.approx(2 * max(ripple) * 1e3, rel=1e-6)
    assert got["square_mvpp"] == pytest.approx(2 * max(ripple) * 1e3, rel=1e-4)


def test_chip_edge_ripple_reads_the_last_periods(tmp_path):
    # A 5 mV spike in period 8 after the flip counts, one in period 2 does not. The spike lifts its
    # own period's mean as much as its low half, so it adds exactly 5 mV to the 1 mV square wave.
    ripple = (0.5e-3, 0.5e-3)
    flip = chip_record(tmp_path / "late.txt", ripple=ripple, spike_at=chop_edge(13 + 8) + 0.5 * US)
    late = figures("chip", tmp_path / "late.txt", "--flip", flip)
    assert late["edge_mvpp"] == pytest.approx(6.0, rel=1e-6)
    flip = chip_record(tmp_path / "early.txt", ripple=ripple, spike_at=chop_edge(13 + 2) + 0.5 * US)
    early = figures("chip", tmp_path / "early.txt", "--flip", flip)
    assert early["edge_mvpp"] == pytest.approx(1.0, rel=1e-6)
    assert late["square_mvpp"] == pytest.approx(1.0, rel=1e-4)
    counted = figures("chip", tmp_path / "early.txt", "--flip", flip, "--edge-periods", 10)
    assert counted["edge_mvpp"] > 5.0


def test_chip_edge_periods_beyond_the_window_fail(tmp_path):
    flip = chip_record(tmp_path / "chip.txt")
    assert "--edge-periods" in fails("chip", tmp_path / "chip.txt", "--flip", flip, "--edge-periods", 11)
    assert "--edge-periods" in fails("chip", tmp_path / "chip.txt", "--flip", flip, "--edge-periods", 0)


def test_chip_step_square_wave(tmp_path):
    flip = chip_record(tmp_path / "chip.txt", ripple=(0.4e-3, 1.3e-3), chop_edges=30)
    got = figures("chip", tmp_path / "chip.txt", "--flip", flip, "--step-period", 15)
    assert got["step_square_mvpp"] == pytest.approx(2.6, rel=1e-4)
    assert "step_square_mvpp" not in figures("chip", tmp_path / "chip.txt", "--flip", flip)
    assert "period 16" in fails("chip", tmp_path / "chip.txt", "--flip", flip, "--step-period", 16)


def test_chip_step_back_on_a_falling_edge(tmp_path):
    # Step back half a period after edge 33, 20 periods after the flip at edge 13. The square wave
    # after it is 2 mV a side, so its fifteenth period, fall to fall, reads 4 mVpp and wins.
    back = chop_edge(33) + CHOP / 2
    flip = chip_record(tmp_path / "chip.txt", ripple=(0.4e-3, 1.3e-3), chop_edges=52, back=(back, 2e-3))
    got = figures("chip", tmp_path / "chip.txt", "--flip", flip, "--step-period", 15, "--flip-back", back)
    assert got["step_square_mvpp"] == pytest.approx(4.0, rel=1e-4)

    # With the same square wave after the step back, the flip's own period is the larger
    flip = chip_record(tmp_path / "same.txt", ripple=(0.4e-3, 1.3e-3), chop_edges=52, back=(back, 0.5e-3))
    got = figures("chip", tmp_path / "same.txt", "--flip", flip, "--step-period", 15, "--flip-back", back)
    assert got["step_square_mvpp"] == pytest.approx(2.6, rel=1e-4)


def test_chip_step_back_misplaced_fails(tmp_path):
    back = chop_edge(33) + CHOP / 2
    flip = chip_record(tmp_path / "chip.txt", ripple=(0.4e-3, 1.3e-3), chop_edges=52, back=(back, 2e-3))
    path = tmp_path / "chip.txt"
    assert "falling" in fails("chip", path, "--flip", flip, "--step-period", 15, "--flip-back", chop_edge(33))
    early = chop_edge(20) + CHOP / 2
    assert "before period" in fails("chip", path, "--flip", flip, "--step-period", 15, "--flip-back", early)
    late = chop_edge(40) + CHOP / 2
    assert "ends before" in fails("chip", path, "--flip", flip, "--step-period", 15, "--flip-back", late)
    assert "--step-period" in fails("chip", path, "--flip", flip, "--flip-back", back)


# Settling after the edges

def falling_edge(k):
    return chop_edge(k) + CHOP / 2


def tail_settle_us(amplitude, tau):
    """Settle time of an exponential tail against its own mean over the last microsecond."""
    end = CHOP / 2 - 5e-9
    settled = amplitude * tau * (np.exp(-(end - 1 * US) / tau) - np.exp(-end / tau)) / (1 * US)
    return tau * np.log(amplitude / (0.3e-3 + settled)) / US


@pytest.mark.parametrize("worse_first", [True, False])
@pytest.mark.parametrize("sign", [1, -1])
def test_chip_edge_settle_known_answer(tmp_path, worse_first, sign):
    # A rising edge of the plus window and a falling edge of the minus window, the worse one
    # 6 mV decaying with 0.8 us, which leaves the 0.3 mV band at 0.8 us * ln(20)
    worse, milder = (6e-3, 0.8 * US), (3e-3, 0.5 * US)
    first, second = (worse, milder) if worse_first else (milder, worse)
    tails = [(chop_edge(13 - 3), sign * first[0], first[1]),
             (falling_edge(13 + 8), -sign * second[0], second[1])]
    flip = chip_record(tmp_path / "chip.txt", tails=tails)
    got = figures("chip", tmp_path / "chip.txt", "--flip", flip)

    assert got["edge_settle_us"] == pytest.approx(tail_settle_us(6e-3, 0.8 * US), abs=1e-4)
    assert got["edge_settle_us"] == pytest.approx(0.8 * np.log(20), abs=2e-3)
    assert got["edge_error_1000ns_mv"] == pytest.approx(6 * np.exp(-1.25), rel=1e-3)
    assert got["edge_error_2000ns_mv"] == pytest.approx(6 * np.exp(-2.5), rel=1e-3)
    assert got["edge_error_5000ns_mv"] == pytest.approx(6 * np.exp(-6.25), abs=1e-4)


def test_chip_edge_settle_of_the_square_wave_alone(tmp_path):
    # Each half period is flat, so only the 1 ns clock ramp leaves the band
    flip = chip_record(tmp_path / "chip.txt", ripple=(0.75e-3, 0.9e-3))
    got = figures("chip", tmp_path / "chip.txt", "--flip", flip)
    assert 0 < got["edge_settle_us"] < 1e-3
    assert got["edge_error_9000ns_mv"] == pytest.approx(0.0, abs=1e-6)


def test_chip_edge_settle_reads_the_last_periods(tmp_path):
    tails = [(falling_edge(13 + 2), 9e-3, 1 * US), (chop_edge(13 + 7), 3e-3, 0.5 * US)]
    flip = chip_record(tmp_path / "chip.txt", tails=tails)
    kept = figures("chip", tmp_path / "chip.txt", "--flip", flip)
    assert kept["edge_settle_us"] == pytest.approx(tail_settle_us(3e-3, 0.5 * US), abs=1e-4)
    counted = figures("chip", tmp_path / "chip.txt", "--flip", flip, "--edge-periods", 10)
    assert counted["edge_settle_us"] == pytest.approx(tail_settle_us(9e-3, 1 * US), abs=1e-4)


def test_edge_settling_of_a_droop():
    # A droop through each half period, as the pseudo-resistors give at +-12 mV: the error at a
    # delay is the slope times the distance to the middle of the last microsecond
    slope = 162.0
    edges_at = np.arange(5) * CHOP / 2
    t = np.linspace(0, 2 * CHOP, 40001)
    since = t - edges_at[np.clip(np.searchsorted(edges_at, t, side="right") - 1, 0, None)]
    output = 0.192 - slope * since
    spans = list(zip(edges_at[:-1], edges_at[1:]))
    settle, errors = measure.edge_settling(t, output, spans)

    middle = CHOP / 2 - 5e-9 - 0.5 * US
    assert settle == pytest.approx(middle - 0.3e-3 / slope, abs=1e-9)
    assert errors[4000] == pytest.approx(slope * (middle - 4 * US), rel=1e-4)
    assert errors[0] == pytest.approx(slope * middle, rel=1e-4)


def test_settle_time_never_inside_the_band():
    t = np.linspace(0, 10 * US, 1001)
    output = np.where(t < 9 * US, 1e-3, 0.0)
    assert measure.settle_time(t, output, 0.0, 9.5 * US, -1e-3) == pytest.approx(9.5 * US)


def test_chip_edge_settle_clock_glitch_fails(tmp_path):
    flip = chip_record(tmp_path / "chip.txt", glitch_at=falling_edge(13 + 8) + 3 * US)
    assert "too short" in fails("chip", tmp_path / "chip.txt", "--flip", flip)


def test_chip_bit_between_levels_fails(tmp_path):
    flip = chip_record(tmp_path / "chip.txt", bit_levels={"trim2": 0.6})
    assert "trim2" in fails("chip", tmp_path / "chip.txt", "--flip", flip)


# Ready count

@pytest.mark.parametrize("en_at, ready_at, ready_glitch, cycles", [
    (5.3 * US, 12 * US, False, 7),
    (5.3 * US, 12 * US + 5e-9, False, 7),
    (5.3 * US, 12 * US - 5e-9, False, 6),
    (6 * US, 12 * US, False, 6),
    (5.3 * US, 40 * US, False, 35),
    (5.3 * US, 12 * US, True, 7),
])
def test_ready_cycles(tmp_path, en_at, ready_at, ready_glitch, cycles):
    trim_record(tmp_path / "trim.txt", en_at=en_at, ready_at=ready_at, ready_glitch=ready_glitch)
    assert figures("trim", tmp_path / "trim.txt", *TRIM_WINDOWS)["ready_cycles"] == cycles


# Edge finding

def test_edges_interpolate_between_samples():
    t = np.array([0.0, 1.0, 1.5, 4.0, 4.25, 6.0])
    v = np.array([0.0, 0.3, 0.9, 1.2, 0.2, 0.0])
    assert measure.edges(t, v) == pytest.approx([1.25])
    assert measure.edges(t, v, rising=False) == pytest.approx([4.15])
    assert measure.edges(t, v, vdd=1.0) == pytest.approx([1 + 0.5 * 0.2 / 0.6])


def test_edges_on_the_threshold_sample():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([0.0, 0.6, 1.2, 0.6, 0.6, 0.0])
    assert list(measure.edges(t, v)) == [1.0]
    assert list(measure.edges(t, v, rising=False)) == [4.0]


def test_edges_of_a_low_line():
    t = np.linspace(0.0, 1.0, 11)
    v = 1e-6 * np.sin(40 * t)
    assert measure.edges(t, v).size == 0
    assert measure.edges(t, v, rising=False).size == 0


# Trim mode

@pytest.mark.parametrize("balance", [
    (-1.7e-3, 0.3e-3, 0.9e-3, 1.1e-3, -0.4e-3, 0.2e-3),
    (0.3e-3, 0.9e-3, 1.1e-3, -0.4e-3, 0.2e-3, -1.7e-3),
])
@pytest.mark.parametrize("wrap", [True, False])
def test_trim_figures(tmp_path, balance, wrap):
    trim_record(tmp_path / "trim.txt", balance=balance, wrap=wrap)
    got = figures("trim", tmp_path / "trim.txt", *TRIM_WINDOWS)

    assert got["offset_before_mv"] == pytest.approx(3.2, abs=1e-6)
    assert got["offset_after_mv"] == pytest.approx(0.15, abs=1e-6)
    assert got["balance_mv"] == pytest.approx(1.7, rel=1e-6)
    assert got["ready_cycles"] == 7


def test_trim_five_pulses_fail(tmp_path):
    trim_record(tmp_path / "trim.txt", balance=(0.3e-3, -1.7e-3, 0.9e-3, 1.1e-3, -0.4e-3))
    assert "bal" in fails("trim", tmp_path / "trim.txt", *TRIM_WINDOWS)


def test_trim_no_pulses_fail(tmp_path):
    trim_record(tmp_path / "trim.txt", balance=())
    assert "bal" in fails("trim", tmp_path / "trim.txt", *TRIM_WINDOWS)


# Failures

def test_missing_file(tmp_path):
    fails("chip", tmp_path / "none.txt", "--flip", 310e-6)
    fails("trim", tmp_path / "none.txt", *TRIM_WINDOWS)


def test_empty_file(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    fails("chip", tmp_path / "empty.txt", "--flip", 310e-6)
    (tmp_path / "header.txt").write_text("time v(outp) v(outn)\n")
    fails("trim", tmp_path / "header.txt", *TRIM_WINDOWS)


def test_garbled_number(tmp_path):
    trim_record(tmp_path / "trim.txt")
    lines = (tmp_path / "trim.txt").read_text().splitlines()
    fields = lines[40].split()
    fields[3] = fields[3].replace("e", "x") if "e" in fields[3] else fields[3] + "x"
    lines[40] = " ".join(fields)
    (tmp_path / "bad.txt").write_text("\n".join(lines) + "\n")
    assert "line 41" in fails("trim", tmp_path / "bad.txt", *TRIM_WINDOWS)


def test_ragged_row(tmp_path):
    trim_record(tmp_path / "trim.txt")
    lines = (tmp_path / "trim.txt").read_text().splitlines()
    lines[25] = " ".join(lines[25].split()[:-1])
    (tmp_path / "bad.txt").write_text("\n".join(lines) + "\n")
    assert "line 26" in fails("trim", tmp_path / "bad.txt", *TRIM_WINDOWS)


def test_missing_column(tmp_path):
    flip = chip_record(tmp_path / "chip.txt")
    table = [line.split() for line in (tmp_path / "chip.txt").read_text().splitlines()]
    dropped = table[0].index("v(inn)")
    text = "\n".join(" ".join(row[:dropped] + row[dropped + 1:]) for row in table)
    (tmp_path / "bad.txt").write_text(text + "\n")
    assert "inn" in fails("chip", tmp_path / "bad.txt", "--flip", flip)


def test_ready_never_rises(tmp_path):
    flip = chip_record(tmp_path / "chip.txt", ready_at=None)
    assert "ready" in fails("chip", tmp_path / "chip.txt", "--flip", flip)
    trim_record(tmp_path / "trim.txt", ready_at=None)
    assert "ready" in fails("trim", tmp_path / "trim.txt", *TRIM_WINDOWS)


@pytest.mark.parametrize("chop_edges", [20, 24])
def test_too_few_edges(tmp_path, chop_edges):
    flip = chip_record(tmp_path / "chip.txt", flip_edge=13, chop_edges=chop_edges)
    assert "clk_chop" in fails("chip", tmp_path / "chip.txt", "--flip", flip)


def test_plus_window_before_ready(tmp_path):
    flip = chip_record(tmp_path / "chip.txt", ready_at=100 * US)
    assert "ready" in fails("chip", tmp_path / "chip.txt", "--flip", flip)


def test_window_outside_record(tmp_path):
    trim_record(tmp_path / "trim.txt")
    fails("trim", tmp_path / "trim.txt", "--before", "1e-6", "4e-6", "--after", "50e-6", "70e-6")
    fails("trim", tmp_path / "trim.txt", "--before", "4e-6", "1e-6", "--after", "50e-6", "58e-6")


# Ripple mode

def ripple_record(path, zero_pp, held_pp, spike_at=None, chop_edges=40):
    """Square waves of known peak-to-peak size in two windows, on a chopper clock from 50 us."""
    stop = chop_edge(chop_edges) + 2 * US
    record = Record(stop)
    record.pwl("clk_chop", *clock_knots([chop_edge(k) for k in range(chop_edges + 1)], CHOP, stop))
    record.dense(0.0, stop, 0.5 * US)

    def output(t, columns):
        level = np.where(t < chop_edge(20), zero_pp, held_pp)
        square = np.where(((t - 50 * US) // (CHOP / 2)) % 2 == 0, 0.5, -0.5) * level
        if spike_at is not None:
            square = square + np.where(np.abs(t - spike_at) < 0.3 * US, 5e-3, 0.0)
        return square

    record.curve("outd", output)
    record.curve("outp", lambda t, c: 0.6 + c["outd"] / 2)
    record.curve("outn", lambda t, c: 0.6 - c["outd"] / 2)
    record.write(path, ["outp", "outn", "clk_chop"])


RIPPLE_WINDOWS = ["--zero", chop_edge(2), "--held", chop_edge(22), "--periods", 11]


@pytest.mark.parametrize("zero_pp, held_pp", [(3e-3, 7e-3), (7e-3, 3e-3)])
def test_ripple_figures(tmp_path, zero_pp, held_pp):
    ripple_record(tmp_path / "ripple.txt", zero_pp, held_pp)
    got = figures("ripple", tmp_path / "ripple.txt", *RIPPLE_WINDOWS)
    assert got["ripple_zero_mvpp"] == pytest.approx(zero_pp * 1e3, abs=1e-3)
    assert got["ripple_held_mvpp"] == pytest.approx(held_pp * 1e3, abs=1e-3)
    assert got["square_zero_mvpp"] == pytest.approx(zero_pp * 1e3, abs=1e-3)
    assert got["square_held_mvpp"] == pytest.approx(held_pp * 1e3, abs=1e-3)
    assert got["square_excess_mvpp"] == pytest.approx((held_pp - zero_pp) * 1e3, abs=2e-3)


def test_ripple_spikes_count_in_the_ripple_but_not_the_square_wave(tmp_path):
    # A spike 0.5 us after an edge inside the held window, past the discarded period
    ripple_record(tmp_path / "ripple.txt", 3e-3, 3e-3, spike_at=chop_edge(25) + 0.5 * US)
    got = figures("ripple", tmp_path / "ripple.txt", *RIPPLE_WINDOWS)
    assert got["ripple_held_mvpp"] == pytest.approx(8.0, abs=1e-3)
    assert got["square_held_mvpp"] == pytest.approx(3.0, abs=1e-3)


def test_ripple_discarded_period_drops_its_spike(tmp_path):
    ripple_record(tmp_path / "ripple.txt", 3e-3, 3e-3, spike_at=chop_edge(22) + 5 * US)
    kept = figures("ripple", tmp_path / "ripple.txt", *RIPPLE_WINDOWS)
    assert kept["ripple_held_mvpp"] == pytest.approx(3.0, abs=1e-3)
    counted = figures("ripple", tmp_path / "ripple.txt", *RIPPLE_WINDOWS, "--discard", 0)
    assert counted["ripple_held_mvpp"] == pytest.approx(8.0, abs=1e-3)


def test_ripple_window_past_the_record_fails(tmp_path):
    ripple_record(tmp_path / "ripple.txt", 3e-3, 7e-3, chop_edges=30)
    assert "held window" in fails("ripple", tmp_path / "ripple.txt", *RIPPLE_WINDOWS)


def test_ripple_missing_clock_column_fails(tmp_path):
    path = tmp_path / "ripple.txt"
    path.write_text("time v(outp) v(outn)\n0 0.6 0.6\n1e-6 0.6 0.6\n")
    assert "no column clk_chop" in fails("ripple", path, *RIPPLE_WINDOWS)
