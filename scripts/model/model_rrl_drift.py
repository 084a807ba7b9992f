#!/usr/bin/env python3
# Square wave of trimmed parts moved in temperature, chip model with the ripple-reduction loop running

import argparse
from pathlib import Path
import shutil
import sys

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
import model_bench  # noqa: E402
from model_ripple import read_parameters  # noqa: E402
from model_rrl import LIMIT, PERIOD, SETTLED_FROM, TIME_STEP  # noqa: E402

TEMPERATURES = ("-40", "27", "85")
COLUMNS = {"-40": "Held, -40 C (mV)", "27": "Held, 27 C (mV)", "85": "Held, 85 C (mV)"}

# cal falls at 15 us; periods are counted from the first clk_chop rise after that, at 20 us, and the
# loop is released at the next
RELEASE = 15e-6
FIRST_RISE = 20e-6
PERIODS_ON = 20
PERIODS_OFF = 3
SAMPLE = 100e-9


def read_drift(path):
    """Seeds, codes and held offsets (V) of the drift table, by temperature."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    header = None
    parts = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("|"):
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if header is None:
            header = cells
            missing = [name for name in ("Seed", "Code", *COLUMNS.values()) if name not in header]
            if missing:
                raise MeasureError(f"{path}: no column {', '.join(missing)}")
            continue
        if set(line) <= set("|-: "):
            continue
        if len(cells) != len(header):
            raise MeasureError(f"{path} line {number}: {len(cells)} cells under {len(header)} names")
        row = dict(zip(header, cells))
        try:
            part = {"seed": int(row["Seed"]), "code": int(row["Code"])}
            for temperature, column in COLUMNS.items():
                part[temperature] = float(row[column]) * 1e-3
        except ValueError:
            raise MeasureError(f"{path} line {number}: {line.strip()!r} does not hold numbers")
        parts.append(part)
    if not parts:
        raise MeasureError(f"{path} holds no seeds")
    return parts


def square_wave(waves, periods):
    t = waves["time"]
    chop = measure.edges(t, waves["clk_chop"])
    chop = chop[chop >= FIRST_RISE - PERIOD / 4]
    if chop.size < periods + 1:
        raise MeasureError(f"{chop.size} clk_chop rises after {FIRST_RISE:.9g} s, {periods + 1} needed")
    output = waves["outp"] - waves["outn"]
    return np.array([measure.square_wave(t, output, chop, k, k + 1) for k in range(periods)])


def run_part(binary, parameters, residual, folder):
    """Square wave of each period with the loop on and off, and the correction at the end (V)."""
    # The short stimulus holds code 100000 with the half unit moved across after the release.
    vos = residual + parameters["TRIM_HALF"]
    result = {}
    for mode, level, periods in (("on", 1, PERIODS_ON), ("off", 0, PERIODS_OFF)):
        stop = FIRST_RISE + (periods + 0.5) * PERIOD
        record = model_bench.run_model(binary, folder, mode, {"stimulus": "short", "stop": stop, "release": RELEASE,
                                                              "flip": 1.0, "input": 0.0, "flip_input": 0.0,
                                                              "vos": vos, "sample": SAMPLE, "rrl": level})
        waves = measure.read_waves(record, ("outp", "outn", "clk_chop", "correction"))
        result[mode] = square_wave(waves, periods)
        result[f"correction_{mode}"] = float(waves["correction"][-1])
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trimmed parts moved in temperature, with the loop running.")
    parser.add_argument("--drift", required=True, help="the drift table (doc/drift.md)")
    parser.add_argument("--parameters", action="append", required=True, metavar="TEMPERATURE=FILE",
                        help="model_parameters.txt of a model bench run at -40, 27 or 85 C")
    parser.add_argument("--out", required=True, help="folder for the model runs")
    parser.add_argument("--table", required=True, help="Markdown record")
    parser.add_argument("--run", default="", help="what made the parameters, for the record")
    args = parser.parse_args(argv)

    failures, results, ranges = [], {}, {}
    try:
        parts = read_drift(args.drift)
        sources = dict(entry.partition("=")[::2] for entry in args.parameters)
        missing = [temperature for temperature in TEMPERATURES if temperature not in sources]
        if missing:
            raise MeasureError(f"no parameters for {', '.join(missing)} C")
        for temperature in TEMPERATURES:
            overrides = read_parameters(sources[temperature]) | {"TIME_STEP": TIME_STEP}
            parameters = model_bench.model_defaults() | overrides
            folder = Path(args.out) / f"t{temperature}"
            folder.mkdir(parents=True, exist_ok=True)
            binary = model_bench.compile_model(overrides, folder)
            for part in parts:
                try:
                    results[part["seed"], temperature] = run_part(binary, parameters, part[temperature], folder)
                except (MeasureError, model_bench.BenchError) as error:
                    failures.append((f"seed {part['seed']} at {temperature} C", str(error)))
            ranges[temperature] = parameters["I_FULL4"] / parameters["G_M1"]
            shutil.rmtree(folder)
    except (MeasureError, model_bench.BenchError, OSError) as error:
        failures.append(("setup", str(error)))
        parts = []

    lines = [
        "<!-- made by scripts/model/model_rrl_drift.py (make rrl_drift) -->",
        "",
        "Each part of the drift record (trimmed at 27 C by the transistors, its code held) is given the offset "
        "that the servo read there at -40 C, 27 C and 85 C, and the chip model runs it at that temperature with "
        f"the parameters of the model bench at tt and the same temperature{' (' + args.run + ')' if args.run else ''}. "
        "Each run starts at the release of cal, at code 100000 and with the model's offset set so that the "
        "part's offset remains, and the loop starts from its null one to two periods later. The square wave is "
        "taken as in the "
        f"200-seed record: settled is the largest of periods {SETTLED_FROM} to {PERIODS_ON - 1} after the first "
        f"clk_chop rise after the release, and loop off is the mean of the first {PERIODS_OFF}. The correction is "
        "Gm4's current at the end of the run, referred to the input.",
        "",
        "| Seed | Code | Temperature (C) | Offset (mV) | Loop off (mVpp) | Loop on, settled (mVpp) | Correction (mV) |",
        "|---|---|---|---|---|---|---|",
    ]
    settled = []
    for part in parts:
        for temperature in TEMPERATURES:
            result = results.get((part["seed"], temperature))
            if result is None:
                continue
            value = float(result["on"][SETTLED_FROM:].max())
            settled.append((value, part["seed"], temperature))
            lines.append(f"| {part['seed']} | {part['code']} | {temperature} | {part[temperature] * 1e3:.3f} "
                         f"| {result['off'].mean() * 1e3:.3f} | {value * 1e3:.3f} "
                         f"| {result['correction_on'] * 1e3:.3f} |")
    if settled:
        worst = max(settled)
        inside = sum(value <= LIMIT for value, _, _ in settled)
        covered = ", ".join(f"{ranges[temperature] * 1e3:.2f} mV at {temperature} C" for temperature in ranges)
        lines += ["", f"With the loop on, {inside} of {len(settled)} runs settle within 0.3 mVpp. The worst is "
                  f"{worst[0] * 1e3:.3f} mVpp (seed {worst[1]} at {worst[2]} C). Gm4's full scale covers {covered}."]
    for where, error in failures:
        lines += ["", f"Failed ({where}): {error}"]
    Path(args.table).write_text("\n".join(lines) + "\n")

    for where, error in failures:
        print(f"model_rrl_drift.py: {where}: {error}", file=sys.stderr)
    return 1 if failures or not settled else 0


if __name__ == "__main__":
    sys.exit(main())
