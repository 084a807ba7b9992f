#!/usr/bin/env python3
# Figures of the vouchop ripple-reduction loop bench from its two ngspice wrdata files

import argparse
import math
import sys

import numpy as np

from measure import MeasureError, edges, mean, read_waves, square_wave

COLUMNS = ("outp", "outn", "clk_chop", "cal", "xdut.xrrl.run")
RUN = "xdut.xrrl.run"

# Each half period is read after its first quarter, as in measure.square_wave
SETTLE_FRACTION = 0.25

# The decay is fitted while its change per period stays above this share of the first change
FIT_FLOOR = 0.05


def release_index(t, cal, run, chop, vdd=None):
    """The clk_chop edge on which the loop's hold released, at least one period after cal fell."""
    falls = edges(t, cal, vdd, rising=False)
    if falls.size == 0:
        raise MeasureError("cal never falls")
    rises = edges(t, run, vdd)
    rises = rises[rises > falls[0]]
    if rises.size == 0:
        raise MeasureError("the loop's hold never released after cal fell")
    period = float(np.median(np.diff(chop)))
    k = int(np.argmin(np.abs(chop - rises[0])))
    if abs(chop[k] - rises[0]) > period / 4:
        raise MeasureError(f"the hold released at {rises[0]:.9g} s, away from every clk_chop rise")
    if chop[k] - falls[0] < 0.95 * period:
        raise MeasureError(f"the hold released {(chop[k] - falls[0]) * 1e6:.3g} us after cal fell, "
                           f"less than one chopping period")
    return k


def step(t, output, chop, k):
    """Signed square wave of period k: the settled phs half less the settled phx half."""
    half = (chop[k + 1] - chop[k]) / 2
    skip = SETTLE_FRACTION * half
    return mean(t, output, chop[k] + skip, chop[k] + half) - mean(t, output, chop[k] + half + skip, chop[k + 1])


class Run:
    def __init__(self, waves, vdd=None):
        self.t = waves["time"]
        self.output = waves["outp"] - waves["outn"]
        self.chop = edges(self.t, waves["clk_chop"], vdd)
        if self.chop.size < 2:
            raise MeasureError("clk_chop has fewer than two rising edges")
        self.release = release_index(self.t, waves["cal"], waves[RUN], self.chop, vdd)

    def need(self, k, what):
        if not 0 <= k < self.chop.size - 1:
            raise MeasureError(f"the record ends before {what}")

    def step(self, k):
        self.need(k, f"chopping period {k}")
        return step(self.t, self.output, self.chop, k)

    def square(self, k):
        self.need(k, f"chopping period {k}")
        return square_wave(self.t, self.output, self.chop, k, k + 1)


def decay_tau(plus, minus, first, count):
    """Time constant of the difference of the two runs, which falls to a floor as the loop settles.

    The fit takes the change of that difference from one period to the next, in which the floor
    cancels, so a loop that settles to unequal square waves on the two sides still fits its decay.
    """
    for run in (plus, minus):
        run.need(first + count, f"period {count} after the release")
    difference = [plus.step(n) - minus.step(n) for n in range(first, first + count + 1)]
    change = np.diff(difference)
    if change[0] == 0:
        raise MeasureError("the two runs do not differ at the release")
    times, values = [], []
    for n, value in enumerate(change):
        share = value / change[0]
        if share < FIT_FLOOR:
            break
        times.append(plus.chop[first + n])
        values.append(math.log(share))
    if len(times) < 3:
        raise MeasureError(f"only {len(times)} periods above {FIT_FLOOR:g} of the first change to fit")
    slope = np.polyfit(times, values, 1)[0]
    if not slope < 0:
        raise MeasureError("the difference of the two runs does not decay")
    return -1 / slope


def measure(plus_waves, minus_waves, residual, beyond, periods, fit_periods, tail, vdd=None):
    if not residual > 0 or not beyond > residual:
        raise MeasureError(f"residual {residual:g} V and beyond {beyond:g} V must satisfy 0 < residual < beyond")
    plus = Run(plus_waves, vdd)
    minus = Run(minus_waves, vdd)

    # Square wave per volt of residual, and the part's own residual, from the period before the release
    before_plus, before_minus = plus.step(plus.release - 1), minus.step(minus.release - 1)
    gain = (before_plus - before_minus) / (2 * residual)
    if gain == 0:
        raise MeasureError("the square wave does not follow the placed residual")
    own = (before_plus + before_minus) / (2 * gain)

    square = max(plus.square(plus.release + periods), minus.square(minus.release + periods))
    tau = decay_tau(plus, minus, plus.release, fit_periods)

    # Correction at the end, where the residual lies beyond the loop's reach. It counts as
    # positive when it takes the residual towards zero, so a loop that pushes the wrong way
    # reads a negative range.
    reach = []
    for run, sign in ((plus, 1), (minus, -1)):
        last = run.chop.size - 2
        if last - tail + 1 <= run.release + periods:
            raise MeasureError("the record ends before the periods beyond the range")
        left = np.mean([run.step(k) for k in range(last - tail + 1, last + 1)])
        reach.append(sign * (sign * beyond + own - left / gain))

    return {
        "square_mvpp": square * 1e3,
        "tau_us": tau * 1e6,
        "range_mv": min(reach) * 1e3,
        "own_residual_mv": own * 1e3,
        "gain_vv": gain,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the vouchop ripple-reduction loop benches.")
    modes = parser.add_subparsers(dest="mode", required=True)

    loop = modes.add_parser("loop", help="square wave, time constant and range from the two residual runs")
    loop.add_argument("plus", help="wrdata file of the run with the positive residual")
    loop.add_argument("minus", help="wrdata file of the run with the negative residual")
    loop.add_argument("--residual", type=float, required=True, help="placed residual (V)")
    loop.add_argument("--beyond", type=float, required=True, help="residual beyond the range at the end (V)")
    loop.add_argument("--fit", type=int, default=15, help="periods from the release open to the fit")
    loop.add_argument("--tail", type=int, default=2, help="last periods read for the range")

    loop.add_argument("--periods", type=int, default=15, help="periods from the release to the square wave")
    loop.add_argument("--vdd", type=float, help="supply (V): logic threshold vdd/2")
    args = parser.parse_args(argv)

    try:
        if min(args.periods, args.fit, args.tail) < 1:
            raise MeasureError("--periods, --fit and --tail must be at least 1")
        plus = read_waves(args.plus, COLUMNS)
        minus = read_waves(args.minus, COLUMNS)
        figures = measure(plus, minus, args.residual, args.beyond, args.periods, args.fit, args.tail,
                          args.vdd)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} came out as {value}")
    except MeasureError as error:
        print(f"measure_rrl.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
