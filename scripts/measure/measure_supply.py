#!/usr/bin/env python3
# Figures of the vouchop supply check bench from its ngspice wrdata file

import argparse
import math
import sys

import numpy as np

from measure import MeasureError, check_figures, print_figures, read_waves

COLUMNS = ("vdd", "vok", "xdut.vref", "idd")


def crossings(t, vdd, vok, start, stop, floor):
    """Times, supplies and directions of vok crossing half the supply within [start, stop]."""
    keep = (t >= start) & (t <= stop) & (vdd >= floor)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"fewer than two samples between {start:g} s and {stop:g} s above {floor:g} V")
    t, vdd, vok = t[keep], vdd[keep], vok[keep]

    # vok is judged against the supply of the moment, which is what the logic sees
    level = vok - vdd / 2
    high = level >= 0
    found = []
    for i in np.flatnonzero(high[:-1] != high[1:]):
        share = level[i] / (level[i] - level[i + 1])
        supply = vdd[i] + share * (vdd[i + 1] - vdd[i])
        found.append((t[i] + share * (t[i + 1] - t[i]), supply, bool(high[i + 1])))
    return found, bool(high[-1])


def one_edge(found, rising, name):
    wanted = [edge for edge in found if edge[2] == rising]
    if not wanted:
        raise MeasureError(f"vok never {'rises' if rising else 'falls'} on the {name}")
    return wanted[0][1]


def measure_supply(waves, first, down, second, hold, floor):
    t, vdd, vok = waves["time"], waves["vdd"], waves["vok"]
    figures = {}

    # Each ramp must hold exactly its own edge, and the hold must stay high
    ramps = (("first ramp", first, True), ("falling ramp", down, False), ("second ramp", second, True))
    extra = 0
    supplies = {}
    for name, (start, stop), rising in ramps:
        found, _ = crossings(t, vdd, vok, start, stop, floor)
        supplies[name] = one_edge(found, rising, name)
        extra += len(found) - 1
    found, last_high = crossings(t, vdd, vok, *hold, floor)
    extra += len(found)
    if not last_high:
        extra += 1

    figures["startup_rise_v"] = supplies["first ramp"]
    figures["rise_v"] = max(supplies["first ramp"], supplies["second ramp"])
    figures["fall_v"] = supplies["falling ramp"]
    figures["hysteresis_mv"] = (supplies["second ramp"] - supplies["falling ramp"]) * 1e3
    figures["extra_edges"] = int(extra)

    span = (t >= hold[0]) & (t <= hold[1])
    if np.count_nonzero(span) < 2:
        raise MeasureError("fewer than two samples in the hold window")
    figures["current_ua"] = float(np.trapezoid(waves["idd"][span], t[span]) / (t[span][-1] - t[span][0])) * 1e6
    figures["vref_v"] = float(waves["xdut.vref"][span][-1])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the vouchop supply check bench.")
    parser.add_argument("file", help="wrdata file of the supply bench")
    parser.add_argument("--first", type=float, nargs=2, required=True, metavar=("T1", "T2"),
                        help="the start-up ramp from zero (s)")
    parser.add_argument("--down", type=float, nargs=2, required=True, metavar=("T1", "T2"),
                        help="the falling ramp (s)")
    parser.add_argument("--second", type=float, nargs=2, required=True, metavar=("T1", "T2"),
                        help="the second rising ramp (s)")
    parser.add_argument("--hold", type=float, nargs=2, required=True, metavar=("T1", "T2"),
                        help="the hold at the corner's supply, for the current (s)")
    parser.add_argument("--floor", type=float, default=0.3,
                        help="supply below which vok is not judged (V, default 0.3)")
    args = parser.parse_args(argv)

    try:
        for name in ("first", "down", "second", "hold"):
            start, stop = getattr(args, name)
            if not (math.isfinite(start) and math.isfinite(stop) and start < stop):
                raise MeasureError(f"--{name} {start} {stop} is not a window")
        waves = read_waves(args.file, COLUMNS)
        figures = measure_supply(waves, args.first, args.down, args.second, args.hold, args.floor)
        check_figures(figures)
    except MeasureError as error:
        print(f"measure_supply.py: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
