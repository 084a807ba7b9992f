#!/usr/bin/env python3
# Figures of the vouchop ripple-reduction loop benches from their ngspice wrdata files

import argparse
import math
import sys

import numpy as np

from measure import MeasureError, check_figures, edges, mean, print_figures, read_waves, window

RUN = "xdut.xrrl.run"
TOP_RUN = "xdut.xamp.xrrl.run"
LOOP_COLUMNS = ("outp", "outn", "clk_chop", "cal", RUN, "placed")
RAMP_COLUMNS = ("outp", "outn", "inp", "inn", "clk_chop", "cal", TOP_RUN)

# Each half period is read after its first quarter, as in measure.square_wave
SETTLE_FRACTION = 0.25

# The decay is fitted while its change per period stays above this share of the first change
FIT_FLOOR = 0.05

# Smallest square wave that the loop bench resolves (Vpp)
RESOLUTION = 10e-6

# A placed residual counts as steady over a period while it moves by less than this share of itself
STEADY = 0.01


# Periods

class Record:
    def __init__(self, waves, vdd=None, run=RUN):
        self.waves = waves
        self.t = waves["time"]
        self.output = waves["outp"] - waves["outn"]
        self.chop = edges(self.t, waves["clk_chop"], vdd)
        if self.chop.size < 3:
            raise MeasureError("clk_chop has fewer than three rising edges")
        self.period = float(np.median(np.diff(self.chop)))

        falls = edges(self.t, waves["cal"], vdd, rising=False)
        if falls.size == 0:
            raise MeasureError("cal never falls")
        self.cal_fall = float(falls[0])

        # The hold releases on a clk_chop rise, at least one period after cal falls
        rises = edges(self.t, waves[run], vdd)
        rises = rises[rises > self.cal_fall]
        if rises.size == 0:
            raise MeasureError("the loop's hold never released after cal fell")
        k = int(np.argmin(np.abs(self.chop - rises[0])))
        if abs(self.chop[k] - rises[0]) > self.period / 4:
            raise MeasureError(f"the hold released at {rises[0]:.9g} s, away from every clk_chop rise")
        if self.chop[k] - self.cal_fall < 0.95 * self.period:
            raise MeasureError(f"the hold released {(self.chop[k] - self.cal_fall) * 1e6:.3g} us after cal fell, "
                               f"less than one chopping period")
        self.release = k

    def need(self, k, what):
        if not 0 <= k < self.chop.size - 1:
            raise MeasureError(f"the record ends before {what}")

    def halves(self, k):
        start, stop = self.chop[k], self.chop[k + 1]
        half = (stop - start) / 2
        skip = SETTLE_FRACTION * half
        return (start + skip, start + half), (start + half + skip, stop)

    def step(self, k):
        """Signed square wave of period k: the settled phs half less the settled phx half."""
        self.need(k, f"chopping period {k}")
        high, low = self.halves(k)
        return mean(self.t, self.output, *high) - mean(self.t, self.output, *low)

    def steps(self, first, count):
        return np.array([self.step(k) for k in range(first, first + count)])

    def placed(self, k):
        """Residual placed over period k, which must not move inside the period."""
        self.need(k, f"chopping period {k}")
        high, low = self.halves(k)
        level = (mean(self.t, self.waves["placed"], *high) + mean(self.t, self.waves["placed"], *low)) / 2
        _, values = window(self.t, self.waves["placed"], high[0], low[1])
        if np.ptp(values) > STEADY * abs(level):
            raise MeasureError(f"the placed residual moves by {np.ptp(values) * 1e3:.4g} mV inside "
                               f"chopping period {k} (from {self.chop[k]:.9g} s)")
        return level


# Placed residuals

def held_pair(record):
    """The period before the release and the last held period before it with another placed residual."""
    before = record.release - 1
    first = before
    while first > 0 and record.chop[first - 1] >= record.cal_fall:
        first -= 1
    if record.chop[first] < record.cal_fall:
        raise MeasureError("no whole chopping period between cal's fall and the release")
    level = record.placed(before)
    for k in range(before - 1, first - 1, -1):
        other = record.placed(k)
        if abs(other - level) > 0.5 * max(abs(other), abs(level)):
            return before, k
    raise MeasureError("no held period before the release has another placed residual")


def open_loop(record):
    """Square wave per volt of placed residual with the loop held, and the part's own residual."""
    before, other = held_pair(record)
    gain = (record.step(before) - record.step(other)) / (record.placed(before) - record.placed(other))
    if gain == 0 or not math.isfinite(gain):
        raise MeasureError("the square wave does not follow the placed residual")
    own = record.step(before) / gain - record.placed(before)
    return gain, own


def sign_change(record, periods):
    """First period after the release whose placed residual has the other sign.

    Both residuals must hold from the release to the end of the periods read after the change.
    """
    first = record.placed(record.release)
    if first == 0:
        raise MeasureError("no residual is placed at the release")
    k = record.release + 1
    while True:
        record.need(k, "the placed residual changes sign")
        if record.placed(k) * first < 0:
            break
        k += 1
    second = record.placed(k)
    for n in range(record.release, k):
        if abs(record.placed(n) - first) > STEADY * abs(first):
            raise MeasureError(f"the placed residual moves between the release and period {k}")
    # The change lands on the clk_chop rise that starts period k, so period k - 1 is whole
    _, values = window(record.t, record.waves["placed"], record.chop[k - 1], record.chop[k])
    if np.ptp(values) > STEADY * abs(first):
        raise MeasureError(f"the placed residual changes inside period {k - 1}, not on a clk_chop rise")
    record.need(k + periods - 1, f"period {periods} after the sign change")
    for n in range(k, k + periods):
        if abs(record.placed(n) - second) > STEADY * abs(second):
            raise MeasureError(f"the placed residual moves in the {periods} periods after its change")
    return k


# Loop bench

def decay_tau(steps, times):
    """Time constant of the square wave's decay, from its change from one period to the next.

    The floor cancels in the change, so a loop that settles to a square wave of its own still
    fits its decay.
    """
    change = np.diff(steps)
    if change[0] == 0:
        raise MeasureError(f"the square wave does not move in the period from {times[0]:.9g} s")
    fit_times, values = [], []
    for n, value in enumerate(change):
        share = value / change[0]
        if share < FIT_FLOOR:
            break
        fit_times.append(times[n])
        values.append(math.log(share))
    if len(fit_times) < 3:
        raise MeasureError(f"only {len(fit_times)} periods above {FIT_FLOOR:g} of the first change to fit")
    slope = np.polyfit(fit_times, values, 1)[0]
    if not slope < 0:
        raise MeasureError(f"the square wave from {times[0]:.9g} s does not decay")
    return -1 / slope


def settled_floor(steps):
    """Square wave that the loop settles to, extrapolated from its last three periods.

    Aitken's extrapolation takes the decay ratio of the last periods themselves, because the
    ratio drifts a little over the settling (the square wave at the start is beyond Gm3's linear
    range), which a single exponential fitted to every period would read as a floor. A square
    wave that moves by less than the resolution from one period to the next has settled.
    """
    first, second = steps[-2] - steps[-3], steps[-1] - steps[-2]
    if max(abs(first), abs(second)) < RESOLUTION or second == first:
        return float(steps[-1])
    if not 0 < second / first < 1:
        raise MeasureError("the square wave over the last three periods does not decay steadily")
    return float(steps[-1] - second ** 2 / (second - first))


def measure_loop(waves, periods, vdd=None):
    record = Record(waves, vdd)
    gain, own = open_loop(record)
    change = sign_change(record, periods)
    if change - record.release < periods:
        raise MeasureError(f"the placed residual changes sign {change - record.release} periods after the "
                           f"release, before the {periods} periods that the square wave needs")

    squares, taus, floors, opens = [], [], {}, {}
    for start in (record.release, change):
        steps = record.steps(start, periods)
        times = record.chop[start:start + periods]
        tau = decay_tau(steps, times)
        taus.append(tau)
        squares.append(abs(steps[-1]))
        sign = "plus" if record.placed(start) > 0 else "minus"
        floors[sign] = settled_floor(steps)
        opens[sign] = gain * (record.placed(start) + own)

    # The loop gain is the open-loop change of the square wave over the change of the settled one
    # between the two residuals. The part's own residual and any floor of the loop's own cancel in
    # both, and a settled change below the bench's resolution counts as that resolution.
    settled_change = abs(floors["plus"] - floors["minus"])
    loop_gain = abs(opens["plus"] - opens["minus"]) / max(settled_change, RESOLUTION)

    # tau_us is printed for the release and again for the change, and signoff judges both
    return [
        ("square_mvpp", max(squares) * 1e3),
        *(("tau_us", tau * 1e6) for tau in taus),
        ("loop_gain", loop_gain),
        *((f"settled_{sign}_mvpp", floor * 1e3) for sign, floor in floors.items()),
        *((f"open_{sign}_mvpp", value * 1e3) for sign, value in opens.items()),
        ("own_residual_mv", own * 1e3),
        ("gain_vv", gain),
    ]


# Range bench

def measure_range(waves, read, vdd=None):
    """Correction referred to the input, with a residual beyond the loop's reach on each side.

    It counts as positive when it takes the residual towards zero, so a loop that pushes the
    wrong way reads a negative range. A loop that has not yet slewed to its limit reads less
    than its range, never more.
    """
    record = Record(waves, vdd)
    gain, own = open_loop(record)
    change = sign_change(record, read)

    # The last periods before the change, and the last of the record
    last = record.chop.size - 2
    reach = {}
    for first in (change - read, last - read + 1):
        if first <= record.release:
            raise MeasureError(f"fewer than {read} periods between the release and the sign change")
        residual = record.placed(first)
        corrections = [record.placed(k) + own - record.step(k) / gain for k in range(first, first + read)]
        reach["range_" + ("plus" if residual > 0 else "minus") + "_mv"] = np.sign(residual) * np.mean(corrections)
    if len(reach) != 2:
        raise MeasureError("the placed residual does not have both signs after the release")
    figures = {name: value * 1e3 for name, value in reach.items()}
    return {"range_mv": min(figures.values()), **figures, "own_residual_mv": own * 1e3, "gain_vv": gain}


# Ramp bench

def line_and_square(t, output, high, low):
    """Least-squares fit of a line plus a square wave to the two settled halves of one period.

    Samples are weighted by the time that each stands for, so that the simulator's short steps
    near the edges do not count twice.
    """
    times, values, signs, weights = [], [], [], []
    for span, sign in ((high, 0.5), (low, -0.5)):
        inside, data = window(t, output, *span)
        weight = np.zeros(inside.size)
        weight[:-1] += np.diff(inside) / 2
        weight[1:] += np.diff(inside) / 2
        times.append(inside)
        values.append(data)
        signs.append(np.full(inside.size, sign))
        weights.append(weight)
    times, values, signs, weights = map(np.concatenate, (times, values, signs, weights))
    middle = (high[0] + low[1]) / 2
    basis = np.column_stack([np.ones(times.size), times - middle, signs])
    root = np.sqrt(weights)
    solution = np.linalg.lstsq(basis * root[:, None], values * root, rcond=None)[0]
    return float(solution[1]), float(solution[2])


def measure_ramp(waves, start, stop, periods, vdd=None):
    record = Record(waves, vdd, TOP_RUN)
    if record.t[-1] < stop:
        raise MeasureError(f"the record ends at {record.t[-1]:.9g} s, before the ramp does")
    if start < record.chop[record.release]:
        raise MeasureError(f"the ramp starts at {start:.9g} s, before the loop's release")
    last = int(np.searchsorted(record.chop, stop + record.period / 4)) - 1
    first = last - periods
    if first < 0 or record.chop[first] < start - record.period / 4:
        raise MeasureError(f"fewer than {periods} whole chopping periods inside the ramp")

    source = waves["inp"] - waves["inn"]
    squares, slopes = [], []
    for k in range(first, last):
        high, low = record.halves(k)
        _, square = line_and_square(record.t, record.output, high, low)
        slope, _ = line_and_square(record.t, source, high, low)
        squares.append(square)
        slopes.append(slope)
    slope = float(np.mean(slopes))
    if not slope != 0 or np.ptp(slopes) > 0.1 * abs(slope):
        raise MeasureError(f"the input does not ramp steadily over the last {periods} periods "
                           f"({min(slopes) * 1e3:.4g} to {max(slopes) * 1e3:.4g} mV/ms)")
    return {"square_mvpp": abs(float(np.mean(squares))) * 1e3, "ramp_mv_per_ms": slope}


# Main

def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the vouchop ripple-reduction loop benches.")
    parser.add_argument("--vdd", type=float, help="supply (V): logic threshold vdd/2")
    modes = parser.add_subparsers(dest="mode", required=True)

    loop = modes.add_parser("loop", help="square wave, time constant and loop gain from one placed residual of each sign")
    loop.add_argument("record", help="wrdata file of the loop bench")
    loop.add_argument("--periods", type=int, default=15, help="periods from the release, and from the sign change, to the square wave")

    reach = modes.add_parser("range", help="correction range from a residual beyond the loop's reach on each side")
    reach.add_argument("record", help="wrdata file of the range bench")
    reach.add_argument("--read", type=int, default=2, help="last periods of each sign read")

    ramp = modes.add_parser("ramp", help="square wave while the input ramps, the ramp removed")
    ramp.add_argument("record", help="wrdata file of the ramp bench")
    ramp.add_argument("--ramp", type=float, nargs=2, required=True, metavar=("START", "STOP"), help="the ramp (s)")
    ramp.add_argument("--periods", type=int, default=5, help="last periods of the ramp read")
    args = parser.parse_args(argv)

    try:
        if args.mode == "loop":
            if args.periods < 2:
                raise MeasureError("--periods must be at least 2")
            figures = measure_loop(read_waves(args.record, LOOP_COLUMNS), args.periods, args.vdd)
        elif args.mode == "range":
            if args.read < 1:
                raise MeasureError("--read must be at least 1")
            figures = measure_range(read_waves(args.record, LOOP_COLUMNS), args.read, args.vdd)
        else:
            if args.periods < 1:
                raise MeasureError("--periods must be at least 1")
            figures = measure_ramp(read_waves(args.record, RAMP_COLUMNS), *args.ramp, args.periods, args.vdd)
        check_figures(figures)
    except MeasureError as error:
        print(f"measure_rrl.py: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
