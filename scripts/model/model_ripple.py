#!/usr/bin/env python3
# Ripple spectra of the chip model's outp - outn after calibration, at zero input and at +-2 mV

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

INPUTS_MV = (0.0, 2.0, -2.0)
PERIOD = 20e-6
SAMPLE = 10e-9


def read_parameters(path):
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, _, value = line.partition(" = ")
        try:
            parameters[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{path} line {number}: {line!r} is not NAME = number")
    if not parameters:
        raise MeasureError(f"{path} holds no parameters")
    return parameters


def spectrum(waves, start, periods):
    """One-sided amplitude spectrum of outp - outn over whole chopping periods from the first rising edge after start."""
    t = waves["time"]
    chop = measure.edges(t, waves["clk_chop"])
    chop = chop[chop >= start]
    if chop.size < periods + 1:
        raise MeasureError(f"{chop.size} clk_chop edges after {start:.9g} s, {periods + 1} needed")
    begin, end = chop[0], chop[periods]
    count = int(round((end - begin) / SAMPLE))
    grid = begin + np.arange(count) * SAMPLE
    output = np.interp(grid, t, waves["outp"] - waves["outn"])
    amplitude = np.abs(np.fft.rfft(output)) / count
    amplitude[1:] *= 2
    frequency = np.fft.rfftfreq(count, SAMPLE)
    return frequency, amplitude, output


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ripple spectra of the chip model.")
    parser.add_argument("--parameters", help="model_parameters.txt of a model bench run (default: the model's tt defaults)")
    parser.add_argument("--vos", type=float, default=1.0e-3, help="untrimmed first-stage offset (V, default 1 mV)")
    parser.add_argument("--periods", type=int, default=50, help="chopping periods in each spectrum (default 50)")
    parser.add_argument("--start", type=float, default=140e-6, help="earliest start of the spectra (s, default 140 us)")
    parser.add_argument("--out", required=True, help="folder for the model runs")
    parser.add_argument("--png", required=True, help="plot of the spectra")
    parser.add_argument("--table", required=True, help="Markdown table of the records")
    args = parser.parse_args(argv)

    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    rows, curves, failures = [], [], []
    try:
        overrides = read_parameters(args.parameters) if args.parameters else {}
        parameters = model_bench.model_defaults() | overrides
        binary = model_bench.compile_model(overrides, folder)
        stop = args.start + (args.periods + 1.5) * PERIOD
        for level in INPUTS_MV:
            name = f"ripple_{level:+.0f}mv".replace("+0", "0")
            try:
                record = model_bench.run_model(binary, folder, name, {
                    "stimulus": "chip", "stop": stop, "flip": 1.0, "input": level * 1e-3, "vos": args.vos,
                    "sample": SAMPLE, "rrl": 0})
                waves = measure.read_waves(record, measure.CHIP_COLUMNS)
                ready = measure.first_rise(waves, "ready", None)
                if ready > args.start:
                    raise MeasureError(f"ready rises at {ready:.9g} s, after the spectrum's start")
                code = 0
                for bit in measure.TRIM_BITS:
                    code = 2 * code + int(waves[bit][-1] > 0.6)
                frequency, amplitude, output = spectrum(waves, args.start, args.periods)
            except (MeasureError, model_bench.BenchError) as error:
                failures.append((level, str(error)))
                continue
            fundamental = int(round(1 / (PERIOD * (frequency[1] - frequency[0]))))
            harmonics = amplitude[fundamental::fundamental][:5]
            residual = args.vos - model_bench.trim_offset(parameters, code, True)
            rows.append((level, code, residual * 1e6, 4 / math.pi * abs(residual) / parameters["BETA"] * 1e3,
                         float(np.mean(output)) * 1e3, np.ptp(output) * 1e3, harmonics * 1e3,
                         float(amplitude[frequency > 1e6].max()) * 1e3))
            curves.append((level, frequency, amplitude))
    except (MeasureError, model_bench.BenchError, OSError) as error:
        failures.append((None, str(error)))

    source = f"--parameters {args.parameters}" if args.parameters else "the model's tt defaults"
    lines = [
        "<!-- made by scripts/model/model_ripple.py (make ripple) -->",
        "",
        f"Model runs with {source}, an untrimmed offset of {args.vos * 1e3:g} mV, the chip bench's clocks and "
        f"calibration, rrl low, and the input held from before enable. Each spectrum is the FFT of outp - outn over "
        f"{args.periods} whole chopping periods from the first rising clk_chop edge after {args.start * 1e6:g} us.",
        "",
        "The square-wave column is the 50 kHz line that a residual offset alone would give, 4/pi times "
        f"the residual over beta. Amplitudes are peak values. {Path(args.png).name} plots the lines at the "
        "chopping harmonics from the same runs.",
        "",
        "| Input (mV) | Code | Residual offset (uV) | Square wave at 50 kHz (mV) | Mean (mV) | Peak to peak (mV) "
        "| 50 kHz (mV) | 150 kHz (mV) | 250 kHz (mV) | Largest line above 1 MHz (mV) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for level, code, residual, square, mean, peak, harmonics, high in rows:
        lines.append(f"| {level:+g} | {code} | {residual:.1f} | {square:.3f} | {mean:.3f} | {peak:.3f} "
                     f"| {harmonics[0]:.3f} | {harmonics[2]:.3f} | {harmonics[4]:.3f} | {high:.4f} |")
    for level, error in failures:
        where = f"input {level:+g} mV" if level is not None else "setup"
        lines.append("")
        lines.append(f"Failed ({where}): {error}")
    Path(args.table).write_text("\n".join(lines) + "\n")

    if curves:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        figure, axis = plt.subplots(figsize=(8, 4.5))
        # the lines at the chopping harmonics only, since the rest is leakage of the slowly decaying square wave
        markers = {0.0: "o", 2.0: "^", -2.0: "v"}
        for level, frequency, amplitude in curves:
            step = args.periods
            lines_at = np.arange(step, min(len(frequency), int(20e6 / (frequency[1] - frequency[0])) + 1), step)
            axis.semilogx(frequency[lines_at], 20 * np.log10(np.maximum(amplitude[lines_at], 1e-9)),
                          markers.get(level, "."), markersize=3, linestyle="none",
                          label=f"{level:+g} mV input")
        axis.set_xlabel("frequency (Hz)")
        axis.set_ylabel("line at n x 50 kHz, outp - outn (dBV)")
        axis.set_ylim(-120, -40)
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend()
        axis.set_title(f"chip model after calibration, untrimmed offset {args.vos * 1e3:g} mV")
        figure.tight_layout()
        figure.savefig(args.png, dpi=110)

    for level, error in failures:
        print(f"model_ripple.py: {error}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
