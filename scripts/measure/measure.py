#!/usr/bin/env python3
# Figures of the vouchop chip and trim benches from ngspice wrdata files

import argparse
import math
import sys

import numpy as np

NOMINAL_VDD = 1.2
CHIP_COLUMNS = ("outp", "outn", "inp", "inn", "clk_chop", "clk_cal", "en", "ready",
                "trim5", "trim4", "trim3", "trim2", "trim1", "trim0")
TRIM_COLUMNS = ("outp", "outn", "en", "clk_cal", "ready", "bal", "vos")
TRIM_BITS = ("trim5", "trim4", "trim3", "trim2", "trim1", "trim0")
MIN_BAL_PULSES = 6


class MeasureError(Exception):
    pass


# Reader

def bare_name(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_waves(path, columns):
    try:
        with open(path) as handle:
            lines = [(number, line.split()) for number, line in enumerate(handle, 1) if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a text file")
    if not lines:
        raise MeasureError(f"{path} is empty")

    header = lines[0][1]
    names = [bare_name(name) for name in header]
    if names[0] != "time":
        raise MeasureError(f"{path}: the first column is {header[0]!r}, not time")
    rows = lines[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")

    for number, fields in rows:
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields under {len(header)} names")
    try:
        data = np.array([fields for _, fields in rows], dtype=float)
        garbled = not np.all(np.isfinite(data))
    except ValueError:
        garbled = True
    if garbled:
        for number, fields in rows:
            for field in fields:
                try:
                    value = float(field)
                except ValueError:
                    value = math.nan
                if not math.isfinite(value):
                    raise MeasureError(f"{path} line {number}: {field!r} is not a finite number")
        raise MeasureError(f"{path}: numbers that cannot be read")

    waves = {}
    for name in ("time",) + tuple(columns):
        if name not in names:
            raise MeasureError(f"{path}: no column {name}")
        waves[name] = data[:, names.index(name)]
    if np.any(np.diff(waves["time"]) < 0):
        raise MeasureError(f"{path}: time goes backwards")
    return waves


# Edges

def edges(t, v, vdd=None, rising=True):
    # A column that never gets above half the nominal supply has no edges. Without this,
    # half of a flat low line's own peak would turn its numerical noise into edges.
    peak = float(v.max())
    if peak < (vdd or NOMINAL_VDD) / 2:
        return np.empty(0)
    threshold = vdd / 2 if vdd else peak / 2

    high = v >= threshold
    if rising:
        i = np.flatnonzero(~high[:-1] & high[1:])
    else:
        i = np.flatnonzero(high[:-1] & ~high[1:])
    a, b = i, i + 1

    # Interpolate from the sample that may sit on the threshold, so that it gives its own time exactly
    if rising:
        return t[b] - (v[b] - threshold) / (v[b] - v[a]) * (t[b] - t[a])
    return t[a] + (v[a] - threshold) / (v[a] - v[b]) * (t[b] - t[a])


def first_rise(waves, name, vdd, after=-math.inf, since=""):
    times = edges(waves["time"], waves[name], vdd)
    times = times[times > after]
    if times.size == 0:
        raise MeasureError(f"{name} never rises{since}")
    return float(times[0])


def startup(waves, vdd):
    enable = first_rise(waves, "en", vdd)
    ready = first_rise(waves, "ready", vdd, after=enable, since=" after en")
    clock = edges(waves["time"], waves["clk_cal"], vdd)
    cycles = int(np.count_nonzero((clock > enable) & (clock <= ready)))
    return enable, ready, cycles


# Windowed mean

def window(t, y, start, stop):
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:.9g} s to {stop:.9g} s is empty or not inside the record")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return times, values


def integral(t, y, start, stop):
    times, values = window(t, y, start, stop)
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2))


def mean(t, y, start, stop):
    return integral(t, y, start, stop) / (stop - start)


# Windows around an input flip

def flip_windows(chop, flip, periods, discard):
    """First edge of the plus window, and the plus and minus windows after their discarded periods.

    Each window holds whole chopping periods and ends or starts on the clk_chop edge of the flip.
    """
    period = float(np.median(np.diff(chop)))

    # Look a quarter period early, so that a flip on an edge, or a hair either side, picks that edge
    k0 = int(np.searchsorted(chop, flip - period / 4))
    if k0 - periods < 0 or k0 + periods >= chop.size:
        raise MeasureError(f"too few clk_chop edges around the flip at {flip:.9g} s "
                           f"for {periods} periods on each side")
    plus = (chop[k0 - periods + discard], chop[k0])
    minus = (chop[k0 + discard], chop[k0 + periods])
    return float(chop[k0 - periods]), plus, minus


# Edge ripple

def edge_ripple(t, output, chop):
    """Peak-to-peak deviation of the output from the mean of its own period, over whole periods.

    chop holds the rising clk_chop edges that bound the periods. An ADC that samples at an
    arbitrary time sees this on top of the period average: the spikes at the chopping edges and
    whatever square wave is left.
    """
    low, high = math.inf, -math.inf
    for start, stop in zip(chop[:-1], chop[1:]):
        _, values = window(t, output, start, stop)
        deviation = values - mean(t, output, start, stop)
        low, high = min(low, float(deviation.min())), max(high, float(deviation.max()))
    return high - low


# Settling after each edge

SETTLE_BAND = 0.3e-3
SETTLED_TAIL = 1e-6
EDGE_GUARD = 5e-9
SAMPLE_DELAYS_NS = (0, 100, 200, 500, 1000, 2000, 3000, 4000, 5000, 6000, 7000, 8000, 9000)


def half_periods(rising, falling, start, stop):
    """(edge, next edge) pairs of every clk_chop edge from start up to stop, rising and falling."""
    every = np.sort(np.concatenate((rising, falling)))
    inside = np.flatnonzero((every >= start) & (every <= stop))
    if inside.size < 2:
        raise MeasureError(f"no whole half period of clk_chop between {start:.9g} s and {stop:.9g} s")
    return list(zip(every[inside[:-1]], every[inside[1:]]))


def settle_time(t, output, edge, after, settled):
    """Time from edge after which the output stays within SETTLE_BAND of settled up to the next edge.

    after is where the half period ends, EDGE_GUARD before the next edge.
    """
    times, values = window(t, output, edge, after)
    deviation = values - settled
    outside = np.flatnonzero(np.abs(deviation) > SETTLE_BAND)
    if outside.size == 0:
        return 0.0
    i = outside[-1]
    if i == times.size - 1:
        return after - edge

    # Interpolate to the band crossing between the last sample outside and the next
    sign = math.copysign(1.0, deviation[i])
    fraction = (sign * deviation[i] - SETTLE_BAND) / (sign * deviation[i] - sign * deviation[i + 1])
    return float(times[i] + fraction * (times[i + 1] - times[i]) - edge)


def edge_settling(t, output, spans):
    """Worst settle time over the half periods in spans, and the worst error at each sampling delay.

    The settled value of a half period is the output's mean over its last SETTLED_TAIL. Both leave
    out the last EDGE_GUARD before the next edge, because the output can already follow that
    edge's clock ramp there.
    """
    worst = 0.0
    errors = dict.fromkeys(SAMPLE_DELAYS_NS, 0.0)
    for edge, after in spans:
        if after - edge <= max(max(SAMPLE_DELAYS_NS) * 1e-9, SETTLED_TAIL):
            raise MeasureError(f"the half period from {edge:.9g} s lasts {after - edge:.3g} s, too short "
                               f"for the sampling delays and the settled tail")
        end = after - EDGE_GUARD
        settled = mean(t, output, end - SETTLED_TAIL, end)
        worst = max(worst, settle_time(t, output, edge, end, settled))
        for delay in SAMPLE_DELAYS_NS:
            error = abs(float(np.interp(edge + delay * 1e-9, t, output)) - settled)
            errors[delay] = max(errors[delay], error)
    return worst, errors


# Chip mode

def measure_chip(waves, flip, periods, discard, vdd=None, edge_periods=5, step_period=None, flip_back=None):
    if not 0 <= discard < periods:
        raise MeasureError(f"--discard {discard} must be at least 0 and below --periods {periods}")
    if not 0 < edge_periods <= periods - discard:
        raise MeasureError(f"--edge-periods {edge_periods} must be at least 1 and at most "
                           f"the {periods - discard} kept periods")
    t = waves["time"]
    enable, ready, cycles = startup(waves, vdd)

    chop = edges(t, waves["clk_chop"], vdd)
    if chop.size < 2 * periods + 1:
        raise MeasureError(f"{chop.size} clk_chop edges, too few for two windows of {periods} periods")
    first, plus, minus = flip_windows(chop, flip, periods, discard)
    if first < ready:
        raise MeasureError(f"the plus window starts at {first:.9g} s, before ready rises at {ready:.9g} s")

    output = waves["outp"] - waves["outn"]
    source = waves["inp"] - waves["inn"]
    common = (waves["outp"] + waves["outn"]) / 2
    out_plus, out_minus = mean(t, output, *plus), mean(t, output, *minus)
    in_plus, in_minus = mean(t, source, *plus), mean(t, source, *minus)
    if in_plus == in_minus:
        raise MeasureError("the input does not change across the flip")
    gain = (out_plus - out_minus) / (in_plus - in_minus)
    if gain == 0:
        raise MeasureError("the output does not change across the flip")
    offset = (out_plus + out_minus) / (2 * gain) - (in_plus + in_minus) / 2
    ripple = max(np.ptp(window(t, output, *span)[1]) for span in (plus, minus))

    # Edge ripple over the last periods of each window, where the ripple-reduction loop has settled
    k_plus, k_minus = np.searchsorted(chop, plus[1]), np.searchsorted(chop, minus[1])
    edge = max(edge_ripple(t, output, chop[k - edge_periods:k + 1]) for k in (k_plus, k_minus))
    square = max(square_wave(t, output, chop, k - edge_periods, k) for k in (k_plus, k_minus))

    # Settling after every edge of the same periods, rising and falling
    falling = edges(t, waves["clk_chop"], vdd, rising=False)
    spans = []
    for k in (k_plus, k_minus):
        spans += half_periods(chop, falling, chop[k - edge_periods], chop[k])
    settle, delay_errors = edge_settling(t, output, spans)

    # Square wave one period long, step_period periods after the flip
    step_square = None
    if step_period is not None:
        k_flip = np.searchsorted(chop, plus[1])
        if k_flip + step_period + 1 >= chop.size:
            raise MeasureError(f"the record ends before period {step_period} after the flip")
        step_square = square_wave(t, output, chop, k_flip + step_period, k_flip + step_period + 1)

        # The step back lands on a falling edge, so its periods run from fall to fall
        if flip_back is not None:
            falls = edges(t, waves["clk_chop"], vdd, rising=False)
            period = float(np.median(np.diff(chop)))
            k_back = int(np.searchsorted(falls, flip_back - period / 4))
            if k_back >= falls.size or abs(falls[k_back] - flip_back) > period / 4:
                raise MeasureError(f"no falling clk_chop edge at the step back at {flip_back:.9g} s")
            if falls[k_back] < chop[k_flip + step_period + 1]:
                raise MeasureError(f"the step back at {flip_back:.9g} s comes before period {step_period} "
                                   f"after the flip has ended")
            if k_back + step_period + 1 >= falls.size:
                raise MeasureError(f"the record ends before period {step_period} after the step back")
            step_square = max(step_square, square_wave(t, output, falls, k_back + step_period,
                                                       k_back + step_period + 1))
    out_cm = ((integral(t, common, *plus) + integral(t, common, *minus))
              / (plus[1] - plus[0] + minus[1] - minus[0]))

    # Trim code at the end of the plus window
    level = vdd or NOMINAL_VDD
    code = 0
    for bit in TRIM_BITS:
        value = float(np.interp(plus[1], t, waves[bit]))
        if 0.1 * level < value < 0.9 * level:
            raise MeasureError(f"{bit} is at {value:.4g} V at {plus[1]:.9g} s, not a clean logic level")
        code = 2 * code + (value > level / 2)

    figures = {
        "gain_vv": gain,
        "offset_uv": offset * 1e6,
        "ripple_mvpp": ripple * 1e3,
        "edge_mvpp": edge * 1e3,
        "square_mvpp": square * 1e3,
        "edge_settle_us": settle * 1e6,
        **{f"edge_error_{delay}ns_mv": error * 1e3 for delay, error in delay_errors.items()},
        "out_cm_mv": out_cm * 1e3,
        "ready_cycles": cycles,
        "code": code,
    }
    if step_square is not None:
        figures["step_square_mvpp"] = step_square * 1e3
    return figures


# Trim mode

def measure_trim(waves, before, after, vdd=None):
    t = waves["time"]
    enable, ready, cycles = startup(waves, vdd)

    falls = edges(t, waves["bal"], vdd, rising=False)
    falls = falls[falls > enable]
    if falls.size < MIN_BAL_PULSES:
        raise MeasureError(f"{falls.size} bal pulses after en rises, at least {MIN_BAL_PULSES} needed")
    balance = np.abs(np.interp(falls, t, waves["outp"] - waves["outn"])).max()

    return {
        "offset_before_mv": mean(t, waves["vos"], *before) * 1e3,
        "offset_after_mv": mean(t, waves["vos"], *after) * 1e3,
        "ready_cycles": cycles,
        "balance_mv": float(balance) * 1e3,
    }


# Ripple mode

RIPPLE_COLUMNS = ("outp", "outn", "clk_chop")

# Each half period is read after its first quarter, clear of the spikes at the chopping edges
SETTLE_FRACTION = 0.25


def square_wave(t, output, chop, first, last):
    """Peak-to-peak size of the 50 kHz square wave, from the settled part of each half period."""
    steps = []
    for k in range(first, last):
        half = (chop[k + 1] - chop[k]) / 2
        skip = SETTLE_FRACTION * half
        high = mean(t, output, chop[k] + skip, chop[k] + half)
        low = mean(t, output, chop[k] + half + skip, chop[k + 1])
        steps.append(high - low)
    return abs(float(np.mean(steps)))


def measure_ripple(waves, zero, held, periods, discard, vdd=None):
    if not 0 <= discard < periods:
        raise MeasureError(f"--discard {discard} must be at least 0 and below --periods {periods}")
    t = waves["time"]
    chop = edges(t, waves["clk_chop"], vdd)
    if chop.size < periods + 1:
        raise MeasureError(f"{chop.size} clk_chop edges, too few for a window of {periods} periods")
    period = float(np.median(np.diff(chop)))
    output = waves["outp"] - waves["outn"]

    figures = {}
    for name, start in (("zero", zero), ("held", held)):
        k = int(np.searchsorted(chop, start - period / 4))
        if k + periods >= chop.size:
            raise MeasureError(f"too few clk_chop edges after {start:.9g} s for the {name} window")
        span = (chop[k + discard], chop[k + periods])
        figures[f"ripple_{name}_mvpp"] = float(np.ptp(window(t, output, *span)[1])) * 1e3
        figures[f"square_{name}_mvpp"] = square_wave(t, output, chop, k + discard, k + periods) * 1e3
    figures["square_excess_mvpp"] = figures["square_held_mvpp"] - figures["square_zero_mvpp"]
    return figures


# Main

def format_figure(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.7g}"


def _pairs(figures):
    return figures.items() if isinstance(figures, dict) else figures


def check_figures(figures):
    """Refuse a figure that came out as inf or nan; figures is a dict or (name, value) pairs."""
    for name, value in _pairs(figures):
        if not math.isfinite(value):
            raise MeasureError(f"{name} came out as {value}")


def print_figures(figures):
    for name, value in _pairs(figures):
        print(f"{name} = {format_figure(value)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the vouchop chip and trim benches.")
    modes = parser.add_subparsers(dest="mode", required=True)

    chip = modes.add_parser("chip", help="gain, offset, ripple, common mode, ready time and trim code")
    chip.add_argument("file", help="wrdata file of the chip bench")
    chip.add_argument("--flip", type=float, required=True, metavar="T",
                      help="time of the +2 mV to -2 mV input step, on a rising clk_chop edge (s)")
    chip.add_argument("--periods", type=int, default=11,
                      help="chopping periods in each window, the discarded ones included (default 11)")
    chip.add_argument("--discard", type=int, default=1,
                      help="periods dropped at the start of each window (default 1)")
    chip.add_argument("--edge-periods", type=int, default=5,
                      help="periods at the end of each window that the edge ripple reads (default 5)")
    chip.add_argument("--step-period", type=int, metavar="K",
                      help="also print the square wave over the K-th period after the flip")
    chip.add_argument("--flip-back", type=float, metavar="T",
                      help="time of the step back, on a falling clk_chop edge; the step square wave is "
                           "then the larger of the two K-th periods (s)")

    trim = modes.add_parser("trim", help="offset before and after calibration, ready time, balance")
    trim.add_argument("file", help="wrdata file of the trim bench")
    trim.add_argument("--before", type=float, nargs=2, required=True, metavar=("T1", "T2"),
                      help="window for the offset before calibration (s)")
    trim.add_argument("--after", type=float, nargs=2, required=True, metavar=("T3", "T4"),
                      help="window for the offset after calibration (s)")

    ripple = modes.add_parser("ripple", help="output ripple without and with an input held through calibration")
    ripple.add_argument("file", help="wrdata file of the chip_stored bench")
    ripple.add_argument("--zero", type=float, required=True, metavar="T",
                        help="start of the window with no input, on a rising clk_chop edge (s)")
    ripple.add_argument("--held", type=float, required=True, metavar="T",
                        help="start of the window with the input held through calibration (s)")
    ripple.add_argument("--periods", type=int, default=11,
                        help="chopping periods in each window, the discarded ones included (default 11)")
    ripple.add_argument("--discard", type=int, default=1,
                        help="periods dropped at the start of each window (default 1)")

    for mode in (chip, trim, ripple):
        mode.add_argument("--vdd", type=float,
                          help="supply (V): logic threshold vdd/2 instead of half of each column's peak")
    args = parser.parse_args(argv)

    try:
        if args.vdd is not None and not (math.isfinite(args.vdd) and args.vdd > 0):
            raise MeasureError(f"--vdd {args.vdd} is not a positive supply")
        if args.mode == "chip":
            if not math.isfinite(args.flip):
                raise MeasureError(f"--flip {args.flip} is not a time")
            if args.flip_back is not None and args.step_period is None:
                raise MeasureError("--flip-back needs --step-period")
            waves = read_waves(args.file, CHIP_COLUMNS)
            figures = measure_chip(waves, args.flip, args.periods, args.discard, args.vdd,
                                   args.edge_periods, args.step_period, args.flip_back)
        elif args.mode == "ripple":
            waves = read_waves(args.file, RIPPLE_COLUMNS)
            figures = measure_ripple(waves, args.zero, args.held, args.periods, args.discard, args.vdd)
        else:
            waves = read_waves(args.file, TRIM_COLUMNS)
            figures = measure_trim(waves, args.before, args.after, args.vdd)
        check_figures(figures)
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
