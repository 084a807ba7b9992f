#!/usr/bin/env python3
# Calibration of the chip model over fixed mismatch seeds at each corner, with the yield against 0.5 mV

import argparse
import math
from pathlib import Path
import sys

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
import model_bench  # noqa: E402
from model_ripple import read_parameters  # noqa: E402

LIMIT = 0.5e-3

# Mismatch per seed, estimated from the kit's A_VT (3.9 mV um for NMOS):
# - untrimmed first-stage offset, the sigma that the trim bench's seeds show at each corner
# - one trim unit (1/20 um, about 0.9 mV of V_T at a g_m/I_D near 17 /V), relative to its current
# - unit-current scale, the 3.5 mV offset of the quarter-size replica pair against its 40 mV
# - second-stage offset, two 1.6/1 um devices
# - latch offset, as the latch cell's input pair is sized
SIGMA_VOS = 1.7e-3
SIGMA_UNIT = 0.015
SIGMA_SCALE = 0.087
SIGMA_VOS2 = 4.4e-3
SIGMA_LATCH = 4e-3

# Calibration ends at ready, 106 cycles after en at 5 us; the choppers are held until then, so a
# coarser step than the chopped runs' does here.
STOP = 116e-6
TIME_STEP = 5.0


def draw(seed, nominal):
    rng = np.random.default_rng(seed)
    scale = 1 + SIGMA_SCALE * rng.standard_normal()
    parameters = {"TRIM_STEP": nominal["TRIM_STEP"] * scale,
                  "TRIM_HALF": nominal["TRIM_HALF"] * scale * (1 + SIGMA_UNIT * rng.standard_normal()),
                  "TIME_STEP": TIME_STEP}
    for k in range(6):
        spread = math.sqrt(2 ** k) * SIGMA_UNIT * nominal["TRIM_STEP"]
        parameters[f"TRIM_ERROR{k}"] = scale * (nominal[f"TRIM_ERROR{k}"] + spread * rng.standard_normal())
    parameters["VOS2"] = SIGMA_VOS2 * rng.standard_normal()
    parameters["LATCH_OFFSET"] = SIGMA_LATCH * rng.standard_normal()
    vos = nominal["VOS_MID"] + SIGMA_VOS * rng.standard_normal()
    return parameters, vos


def calibrate(seed, nominal, folder):
    parameters, vos = draw(seed, nominal)
    overrides = {name: value for name, value in nominal.items() if name != "VOS_MID"} | parameters
    binary = model_bench.compile_model(overrides, folder)
    record = model_bench.run_model(binary, folder, f"seed{seed}", {"stimulus": "chip", "stop": STOP, "flip": 1.0,
                                                                   "vos": vos, "sample": 0.5e-6})
    waves = measure.read_waves(record, measure.CHIP_COLUMNS)
    enable, ready, cycles = measure.startup(waves, None)
    code = 0
    for bit in measure.TRIM_BITS:
        code = 2 * code + int(waves[bit][-1] > 0.6)
    after = vos - model_bench.trim_offset(overrides, code, True)
    return {"seed": seed, "before": vos, "after": after, "code": code, "cycles": cycles}


def summary(runs):
    """Spread and yield of a corner's seeds; the worst is the seed farthest from zero, of either sign."""
    if not runs:
        raise MeasureError("no seeds to summarise")
    before = np.array([run["before"] for run in runs])
    after = np.array([run["after"] for run in runs])
    return {
        "before_sigma": float(np.std(before)),
        "mean": float(np.mean(after)),
        "sigma": float(np.std(after)),
        "worst": runs[int(np.argmax(np.abs(after)))],
        "inside": int(np.count_nonzero(np.abs(after) < LIMIT)),
        "cycles": sorted({run["cycles"] for run in runs}),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Calibration of the chip model over fixed seeds.")
    parser.add_argument("--corner", action="append", required=True, metavar="NAME=FILE",
                        help="a corner and the model_parameters.txt of its model bench run")
    parser.add_argument("--seeds", type=int, default=200)
    parser.add_argument("--out", required=True, help="folder for the model runs")
    parser.add_argument("--table", required=True, help="Markdown summary")
    parser.add_argument("--png", required=True, help="histogram of the offset after trim")
    args = parser.parse_args(argv)

    results, failures = {}, []
    for entry in args.corner:
        corner, _, path = entry.partition("=")
        try:
            nominal = read_parameters(path)
            folder = Path(args.out) / corner
            folder.mkdir(parents=True, exist_ok=True)
            # The bench's offset at mid-scale, half unit on its calibration side, is the mean of the draws.
            log = Path(path).with_name("command.log")
            nominal["VOS_MID"] = model_bench.figures(log.read_text(), ["vos_mid_mv"], str(log))["vos_mid_mv"] * 1e-3
            results[corner] = [calibrate(seed, nominal, folder) for seed in range(1, args.seeds + 1)]
        except (MeasureError, model_bench.BenchError, OSError, KeyError) as error:
            failures.append((corner, str(error)))

    lines = [
        "<!-- made by scripts/model/model_calibration.py (make calibration200) -->",
        "",
        f"Calibration of the chip model by rtl/vouchop_cal.sv over seeds 1 to {args.seeds} at each corner, with the "
        "parameters of that corner's model bench run. Each seed draws the untrimmed offset (sigma "
        f"{SIGMA_VOS * 1e3:g} mV about the bench's mid-scale offset), the trim units ({SIGMA_UNIT * 100:g} % each), the "
        f"unit-current scale ({SIGMA_SCALE * 100:g} %), the second stage's offset ({SIGMA_VOS2 * 1e3:g} mV) and the "
        f"latch offset ({SIGMA_LATCH * 1e3:g} mV). The offset after trim is the model's first-stage offset at the "
        f"final code with the half unit moved across. {Path(args.png).name} is the histogram of the same runs.",
        "",
        "| Corner | Seeds | Before trim, sigma (mV) | After trim, mean (mV) | After trim, sigma (mV) "
        "| Worst after trim (mV) | Worst seed | Within 0.5 mV | Ready (cycles) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, runs in results.items():
        figures = summary(runs)
        worst = figures["worst"]
        lines.append(f"| {corner} | {len(runs)} | {figures['before_sigma'] * 1e3:.3f} | {figures['mean'] * 1e3:.3f} "
                     f"| {figures['sigma'] * 1e3:.3f} | {worst['after'] * 1e3:.3f} | {worst['seed']} "
                     f"| {figures['inside']} of {len(runs)} ({100 * figures['inside'] / len(runs):.1f} %) "
                     f"| {', '.join(map(str, figures['cycles']))} |")
    for corner, error in failures:
        lines.append("")
        lines.append(f"Failed at {corner}: {error}")
    Path(args.table).write_text("\n".join(lines) + "\n")

    if results:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        figure, axis = plt.subplots(figsize=(7, 4))
        bins = np.linspace(-0.6, 0.6, 49)
        for corner, runs in results.items():
            axis.hist([run["after"] * 1e3 for run in runs], bins=bins, histtype="step", label=corner)
        for edge in (-LIMIT * 1e3, LIMIT * 1e3):
            axis.axvline(edge, color="k", linewidth=0.8, linestyle="--")
        axis.set_xlabel("offset after trim (mV)")
        axis.set_ylabel("seeds")
        axis.set_title(f"chip model, {args.seeds} seeds at each corner")
        axis.legend()
        figure.tight_layout()
        figure.savefig(args.png, dpi=110)

    for corner, error in failures:
        print(f"model_calibration.py: {corner}: {error}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
