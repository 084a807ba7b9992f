#!/usr/bin/env python3
# Square wave at the chip model's outputs after ready, ripple-reduction loop on and off, over fixed seeds at each corner

import argparse
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path
import shutil
import sys

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
import model_bench  # noqa: E402
import model_calibration  # noqa: E402
from model_ripple import read_parameters  # noqa: E402

LIMIT = 0.3e-3
PERIOD = 20e-6

# Periods counted from the first clk_chop rise after ready. The loop is released on the next one
# (the second sample strobe after cal falls), and the budget allows 15 periods from there.
PERIODS_ON = 20
PERIODS_OFF = 5
SETTLED_FROM = 16

# Gm3's offset, its 2/4 um PMOS pair at 2.2 mV um with a share for the 0.8/5 um NMOS sinks, referred to
# the outputs through Cs, and Gm4's, its 1/2 um NMOS pair at 3.9 mV um, referred to the hold (estimates
# from the kit's A_VT, not simulations). Each is drawn from its own stream, so that every other draw of a
# seed is that of the calibration record.
SIGMA_VOS3 = 1.8e-3
SIGMA_VOS4 = 2.8e-3

# A 10 ns step keeps the square wave within 0.2 % of that of the 1 ns step (seed 14 with the ff_hot
# parameters) at half the CPU of a 5 ns step.
TIME_STEP = 10.0
SAMPLE = 100e-9
READY_BY = 120e-6


def draw(seed, nominal):
    parameters, vos = model_calibration.draw(seed, nominal)
    parameters["VOS3"] = SIGMA_VOS3 * np.random.default_rng([seed, 3]).standard_normal()
    parameters["VOS4"] = SIGMA_VOS4 * np.random.default_rng([seed, 4]).standard_normal()
    parameters["TIME_STEP"] = TIME_STEP
    return parameters, vos


def square_after_ready(waves, periods):
    """Square wave (Vpp) in each of the first whole chopping periods after ready."""
    t = waves["time"]
    ready = measure.first_rise(waves, "ready", None)
    chop = measure.edges(t, waves["clk_chop"])
    chop = chop[chop > ready]
    if chop.size < periods + 1:
        raise MeasureError(f"{chop.size} clk_chop rises after ready at {ready:.9g} s, {periods + 1} needed")
    output = waves["outp"] - waves["outn"]
    return ready, np.array([measure.square_wave(t, output, chop, k, k + 1) for k in range(periods)])


def run_seed(job):
    corner, seed, nominal, folder = job
    folder = Path(folder) / corner / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    parameters, vos = draw(seed, nominal)
    overrides = {name: value for name, value in nominal.items() if name != "VOS_MID"} | parameters
    binary = model_bench.compile_model(overrides, folder)
    result = {"corner": corner, "seed": seed, "vos3": parameters["VOS3"]}
    for mode, level, periods in (("on", 1, PERIODS_ON), ("off", 0, PERIODS_OFF)):
        stop = READY_BY + (periods + 1) * PERIOD
        record = model_bench.run_model(binary, folder, mode, {"stimulus": "chip", "stop": stop, "flip": 1.0,
                                                              "input": 0.0, "flip_input": 0.0, "vos": vos,
                                                              "sample": SAMPLE, "rrl": level})
        waves = measure.read_waves(record, measure.CHIP_COLUMNS)
        code = 0
        for bit in measure.TRIM_BITS:
            code = 2 * code + int(waves[bit][-1] > 0.6)
        result["ready"], result[mode] = square_after_ready(waves, periods)
        result["residual"] = vos - model_bench.trim_offset(overrides, code, True)
    shutil.rmtree(folder)
    return result


def settled(run):
    return float(run["on"][SETTLED_FROM:].max())


def summary(runs):
    """Medians, worst seeds (the largest square wave) and yields of a corner's seeds."""
    if not runs:
        raise MeasureError("no seeds to summarise")
    on = np.array([settled(run) for run in runs])
    off = np.array([float(run["off"].mean()) for run in runs])
    return {
        "off_median": float(np.median(off)),
        "off_worst": runs[int(np.argmax(off))],
        "off_inside": int(np.count_nonzero(off <= LIMIT)),
        "on_median": float(np.median(on)),
        "on_worst": runs[int(np.argmax(on))],
        "on_inside": int(np.count_nonzero(on <= LIMIT)),
        "reduction_median": float(np.median(on / off)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Square wave after ready with the loop on and off, over fixed seeds.")
    parser.add_argument("--corner", action="append", required=True, metavar="NAME=FILE",
                        help="a corner and the model_parameters.txt of its model bench run")
    parser.add_argument("--seeds", type=int, default=200)
    parser.add_argument("--jobs", type=int, default=2, help="model runs at a time (default 2)")
    parser.add_argument("--out", required=True, help="folder for the model runs")
    parser.add_argument("--table", required=True, help="Markdown summary")
    parser.add_argument("--png", required=True, help="square wave against time")
    parser.add_argument("--run", default="", help="what made the parameters, for the record")
    args = parser.parse_args(argv)

    jobs, failures = [], []
    for entry in args.corner:
        corner, _, path = entry.partition("=")
        try:
            nominal = read_parameters(path)
            log = Path(path).with_name("command.log")
            nominal["VOS_MID"] = model_bench.figures(log.read_text(), ["vos_mid_mv"], str(log))["vos_mid_mv"] * 1e-3
            jobs += [(corner, seed, nominal, args.out) for seed in range(1, args.seeds + 1)]
        except (MeasureError, model_bench.BenchError, OSError) as error:
            failures.append((corner, str(error)))

    results = {}
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        for job, outcome in zip(jobs, pool.map(run_guarded, jobs)):
            if isinstance(outcome, str):
                failures.append((f"{job[0]} seed {job[1]}", outcome))
            else:
                results.setdefault(job[0], []).append(outcome)

    lines = [
        "<!-- made by scripts/model/model_rrl.py (make rrl200) -->",
        "",
        f"The chip model calibrated by rtl/vouchop_cal.sv at zero input over seeds 1 to {args.seeds} at each corner, "
        f"with the parameters of that corner's model bench run{' (' + args.run + ')' if args.run else ''}. Each seed "
        "draws what the calibration record draws, and the offsets of Gm3 and Gm4 as well (sigma "
        f"{SIGMA_VOS3 * 1e3:g} mV at the outputs and {SIGMA_VOS4 * 1e3:g} mV at the hold). The same part runs once "
        "with rrl high and once with rrl low. The "
        "square wave is the difference of the settled halves of each chopping period, counted from the first clk_chop "
        "rise after ready. The loop is released at the next rise, and the settled value is the largest of periods "
        f"{SETTLED_FROM} to {PERIODS_ON - 1}, 15 periods after the release and later. With the loop off, the mean of the "
        f"first {PERIODS_OFF} periods is given. {Path(args.png).name} plots the same runs.",
        "",
        "| Corner | Seeds | Loop off, median (mVpp) | Loop off, worst (mVpp) | Loop off, within 0.3 mVpp "
        "| Loop on, settled median (mVpp) | Loop on, worst (mVpp) | Worst seed | Loop on, within 0.3 mVpp "
        "| Median ratio on/off |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, runs in results.items():
        runs.sort(key=lambda run: run["seed"])
        figures = summary(runs)
        worst = figures["on_worst"]
        count = len(runs)
        lines.append(f"| {corner} | {count} | {figures['off_median'] * 1e3:.3f} "
                     f"| {figures['off_worst']['off'].mean() * 1e3:.3f} "
                     f"| {figures['off_inside']} of {count} ({100 * figures['off_inside'] / count:.1f} %) "
                     f"| {figures['on_median'] * 1e3:.3f} | {settled(worst) * 1e3:.3f} | {worst['seed']} "
                     f"| {figures['on_inside']} of {count} ({100 * figures['on_inside'] / count:.1f} %) "
                     f"| {figures['reduction_median']:.3f} |")
    for where, error in failures:
        lines.append("")
        lines.append(f"Failed ({where}): {error}")
    Path(args.table).write_text("\n".join(lines) + "\n")

    if results:
        plot(results, args.png, args.seeds)

    for where, error in failures:
        print(f"model_rrl.py: {where}: {error}", file=sys.stderr)
    return 1 if failures or not results else 0


def run_guarded(job):
    try:
        return run_seed(job)
    except (MeasureError, model_bench.BenchError, OSError) as error:
        return str(error)


def plot(results, png, seeds):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, len(results), figsize=(4 * len(results), 3.6), sharey=True, squeeze=False)
    for axis, (corner, runs) in zip(axes[0], results.items()):
        on = np.array([run["on"] for run in runs]) * 1e3
        off = np.array([run["off"] for run in runs]) * 1e3
        time_on = (np.arange(PERIODS_ON) + 0.5) * PERIOD * 1e6
        time_off = (np.arange(PERIODS_OFF) + 0.5) * PERIOD * 1e6
        axis.semilogy(time_on, np.median(on, axis=0), "b-", label="loop on, median")
        axis.semilogy(time_on, on.max(axis=0), "b--", label="loop on, worst")
        axis.semilogy(time_off, np.median(off, axis=0), "r-", label="loop off, median")
        axis.semilogy(time_off, off.max(axis=0), "r--", label="loop off, worst")
        axis.axhline(LIMIT * 1e3, color="k", linewidth=0.8, linestyle=":")
        axis.set_title(corner)
        axis.set_xlabel("time from the first clk_chop rise after ready (us)")
    axes[0][0].set_ylabel("square wave (mVpp)")
    axes[0][0].legend(fontsize=7)
    figure.suptitle(f"chip model, {seeds} seeds at each corner", fontsize=10)
    figure.tight_layout()
    figure.savefig(png, dpi=100)


if __name__ == "__main__":
    sys.exit(main())
