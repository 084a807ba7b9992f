#!/usr/bin/env python3
# Chip bench outputs through calibration and amplification, as a small PNG

import argparse
import os
import sys
from pathlib import Path

import measure

MAX_BYTES = 150_000


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the vouchop chip bench outputs against time.")
    parser.add_argument("file", help="wrdata file of the chip bench")
    parser.add_argument("-o", "--output", help="PNG to write (default: FILE with .png)")
    parser.add_argument("--title", help="run name for the title and the PNG metadata (default: FILE's name)")
    parser.add_argument("--vdd", type=float, help="supply (V) for the ready threshold")
    args = parser.parse_args(argv)
    output = Path(args.output or Path(args.file).with_suffix(".png"))
    title = args.title or Path(args.file).stem

    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("plot_chip.py: matplotlib is missing (python3 -m pip install matplotlib)", file=sys.stderr)
        return 1

    try:
        waves = measure.read_waves(args.file, ("outp", "outn", "ready"))
    except measure.MeasureError as error:
        print(f"plot_chip.py: {error}", file=sys.stderr)
        return 1
    time_us = waves["time"] * 1e6
    ready = measure.edges(waves["time"], waves["ready"], args.vdd)

    # Outputs and differential
    figure, (single, differential) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100)
    single.plot(time_us, waves["outp"], linewidth=0.6, label="outp")
    single.plot(time_us, waves["outn"], linewidth=0.6, label="outn")
    single.set_ylabel("V")
    differential.plot(time_us, (waves["outp"] - waves["outn"]) * 1e3, linewidth=0.6,
                      color="tab:green", label="outp - outn")
    differential.set_ylabel("mV")
    differential.set_xlabel("time (us)")

    # Ready marker
    if ready.size:
        for axes in (single, differential):
            axes.axvline(ready[0] * 1e6, color="black", linestyle="--", linewidth=0.8,
                         label=f"ready {ready[0] * 1e6:.2f} us")
    else:
        title += " (ready never rises)"
    for axes in (single, differential):
        axes.grid(True, linewidth=0.3)
        axes.legend(loc="upper right", fontsize=7)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()

    try:
        figure.savefig(output, metadata={"Title": title})
    except OSError as error:
        print(f"plot_chip.py: cannot write {output}: {error.strerror}", file=sys.stderr)
        return 1
    plt.close(figure)

    size = os.path.getsize(output)
    if size > MAX_BYTES:
        print(f"plot_chip.py: {output} is {size} bytes, over {MAX_BYTES}", file=sys.stderr)
        return 1
    print(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
