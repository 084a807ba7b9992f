#!/usr/bin/env python3
# Model bench of vouchop: block runs, the model on the chip stimulus, its chopped gain against the transistors'

import math
import os
from pathlib import Path
import re
import resource
import subprocess
import sys

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
import model_measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "benches" / "model"
MODEL_SOURCES = (DECKS / "model_tb.sv", ROOT / "rtl" / "vouchop_model.sv", ROOT / "rtl" / "vouchop_cal.sv")

# Chip stimulus, as the chip bench and scripts/measure.py chip
CHIP_STOP = 562e-6
CHIP_FLIP = 340e-6
CHIP_PERIODS = 11

# Shared stimulus of the transistor and model runs. The loop settles with a time constant near
# 1 us, so one discarded chopping period is ample, and the circuit is periodic after it: one
# whole period on each side of the flip gives the gain, and every further period would only cost
# 4 to 6 s of transistor simulation.
RELEASE = 15e-6
FLIP = 60e-6
SHARED_PERIODS = 2
SHARED_DISCARD = 1
SHARED_STOP = FLIP + SHARED_PERIODS * 20e-6 + 0.5e-6

# The decks' source resistance and output load
SOURCE = 1e3
LOAD = 2e-12

# Loop cell runs (rrl.sp): square wave at the outputs, the charge into Cint for its value, the starts
# of the periods read
SENSE_SQUARE = 2e-3
INJECTION = 8e-9
PERIOD = 20e-6
HOLD_READINGS = (40, 60, 80, 100, 120, 140, 160, 180, 200, 220, 240, 260, 280, 340, 420)

# The square wave steps 61 ns after each half starts, and Gm3 sees the step until the ties close
# at the next edge, 1 ns before the half ends.
SENSED = PERIOD - 2 * 62e-9

# Slope runs: balance released at 4 and 11 us, code 32 and then code 36
RELEASES = (4e-6, 11e-6)
SLOPE_LEAD = 0.5e-6
SLOPE_SPAN = 4e-6

NGSPICE_ERRORS = re.compile(r"^\s*(error\b|error:|fatal\b)|timestep too small|simulation\(s\) aborted|"
                            r"no such vector|unable to open|failed!|undefined parameter|"
                            r"too (few|many) parameters for subcircuit|is not a valid .* line",
                            re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


class BenchError(Exception):
    pass


# Environment

def setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


def settings():
    header, netlist, folder = (Path(setting(name)) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        vdd = float(setting("SIGNOFF_VDD"))
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, not a voltage")
    return header, netlist, folder, vdd


# ngspice

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def fill(template, values):
    text = template.read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z_]+@", text)))
    if left:
        raise BenchError(f"{template.name}: nothing fills {', '.join(left)}")
    return text


def ngspice(name, values, folder):
    deck = folder / f"{name}.sp"
    deck.write_text(fill(DECKS / f"{name}.sp", values))
    log = folder / f"{name}.log"
    notes = folder / f"{name}.err"
    start = cpu_seconds()
    # ngspice's notes go to stderr, and in one file they can land in the middle of a printed figure
    with open(log, "w") as handle, open(notes, "w") as other:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=other,
                              stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    both = text + notes.read_text(errors="replace")
    print(f"model_bench.py: {name}.sp used {cpu_seconds() - start:.1f} s of CPU", file=sys.stderr)
    error = NGSPICE_ERRORS.search(both)
    if done.returncode != 0 or error:
        cause = error[0].strip() if error else f"exit status {done.returncode}"
        raise BenchError(f"ngspice {name}.sp: {cause}; see {log} and {notes}")
    if "Transient op finished" in both:
        print(f"model_bench.py: note: the operating point of {name}.sp converged only by ngspice's "
              "transient fallback", file=sys.stderr)
    return text


def figures(text, names, source):
    found = dict(FIGURE.findall(text))
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"{source} printed no {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise BenchError(f"{source} printed {name} = {found[name]!r}, not a number")
        if not math.isfinite(values[name]):
            raise BenchError(f"{source} printed {name} = {found[name]}")
    return values


# Block runs

def block_parameters(values, folder, vdd):
    ota = figures(ngspice("ota", values, folder),
                  [f"vos_{code}_mv" for code in model_measure.TRIM_CODES] + ["vos_return_mv", "a0", "gout"], "ota.sp")
    # The sweep comes back to mid-scale once; a different answer there means a sweep point that
    # converged elsewhere, and every offset of the run is then in doubt.
    if abs(ota["vos_return_mv"] - ota["vos_c32_mv"]) > 2e-3:
        raise BenchError(f"ota.sp reads {ota['vos_c32_mv']:.6g} mV at mid-scale and {ota['vos_return_mv']:.6g} mV "
                         "on its return there")
    trim = model_measure.trim_weights({code: ota[f"vos_{code}_mv"] * 1e-3 for code in model_measure.TRIM_CODES})
    if ota["a0"] <= 1 or ota["gout"] <= 0:
        raise BenchError(f"ota.sp gives a DC gain of {ota['a0']:.4g} and an output conductance of {ota['gout']:.4g} S")

    loop = figures(ngspice("loop", values, folder), ["loop_re", "loop_im", "beta", "gain_held", "hp_hz"], "loop.sp")
    ratio = model_measure.held_ratio(loop["gain_held"], loop["loop_re"], loop["loop_im"])

    ngspice("edges", values, folder)
    edges = model_measure.edge_timing(
        measure.read_waves(folder / "edges.txt", ("clk_chop", "phs", "phx", "cinp", "cinn", "xnet.fbp",
                                                  "xnet.fbn", "i(vgp)", "i(vgn)")), vdd)

    ngspice("slope", values, folder)
    slope = measure.read_waves(folder / "slope.txt", ("outp", "outn", "bal"))
    fu, slopes = model_measure.integration_fu(slope, RELEASES, SLOPE_LEAD, SLOPE_SPAN, trim["weights"][2], vdd)

    cfb = edges["cfb"]
    r_ch1 = (edges["ch1_delay"] - edges["dead"]) / (ratio * cfb) - SOURCE
    r_ch2 = (edges["ch2_delay"] - edges["dead"]) / cfb
    if r_ch1 <= 0 or r_ch2 <= 0:
        raise BenchError(f"edges.sp settles in {edges['ch1_delay'] * 1e9:.4g} and {edges['ch2_delay'] * 1e9:.4g} ns, "
                         f"too soon for its {edges['dead'] * 1e9:.4g} ns dead time and the source")
    cp = cfb * (1 / loop["beta"] - 1 - ratio)
    if cp <= 0:
        raise BenchError(f"beta {loop['beta']:.6g} and Cin/Cfb {ratio:.6g} leave no room for the OTA input's "
                         "parasitic capacitance")
    parameters = {
        "A0": ota["a0"],
        "F_U": fu,
        "F_P2": ota["gout"] / (2 * math.pi * LOAD),
        "CIN_CFB": ratio,
        "BETA": loop["beta"],
        "C_FB": cfb,
        "F_HP": loop["hp_hz"],
        "R_SOURCE": SOURCE,
        "R_CH1": r_ch1,
        "R_CH2": r_ch2,
        "T_DEAD": edges["dead"],
        "C_LOAD": LOAD,
        "TRIM_STEP": trim["step"],
        "TRIM_HALF": trim["half"],
    }
    for k, error in enumerate(trim["errors"]):
        parameters[f"TRIM_ERROR{k}"] = error

    printed = {
        "a0_db": 20 * math.log10(ota["a0"]),
        "fu_mhz": fu / 1e6,
        "fp2_mhz": parameters["F_P2"] / 1e6,
        "beta": loop["beta"],
        "cin_cfb": ratio,
        "gain_held_vv": loop["gain_held"],
        "cfb_ff": cfb * 1e15,
        "cin_ff": edges["cin"] * 1e15,
        "cp_ff": cp * 1e15,
        "hp_hz": loop["hp_hz"],
        "ch1_delay_ns": edges["ch1_delay"] * 1e9,
        "ch2_delay_ns": edges["ch2_delay"] * 1e9,
        "dead_time_ns": edges["dead"] * 1e9,
        "r_ch1_kohm": parameters["R_CH1"] / 1e3,
        "r_ch2_kohm": parameters["R_CH2"] / 1e3,
        "trim_step_mv": trim["step"] * 1e3,
        "trim_msb_error_mv": trim["msb_error"] * 1e3,
        "trim_half_mv": trim["half"] * 1e3,
        "vos_mid_mv": trim["offset"] * 1e3,
    }
    parameters.update(loop_parameters(values, folder, trim, loop["beta"], printed))
    return parameters, trim["offset"], printed


def loop_parameters(values, folder, trim, beta, printed):
    """Loop values from rrl.sp and unit.sp. Currents are in the model's frame: Gm3's is the current into
    d1 less that into d2, halved, and Gm4's and the trim's are the currents that f2 sinks less those of
    f1, so that a positive correction acts as a set trim bit. The loop is negative where
    G_M3 * G_M4 is positive."""
    names = [f"{kind}_{start}" for start in HOLD_READINGS for kind in ("v_hold", "i_fold")]
    cell = figures(ngspice("rrl", values, folder), names, "rrl.sp")
    cell.update(figures(ngspice("unit", values, folder), ["unit_na"], "unit.sp"))
    return loop_values(cell, trim["weights"][4], beta, printed)


def loop_values(cell, weight4, beta, printed):
    """The hold (V) and the fold current (A) in each period of rrl.sp, read by the period's start (us),
    hold what the sample at that start took. Across one sample the hold moves as
    V_next = decay * V + charge / C_INT, whatever the hold capacitor shares with Cint."""
    def hold(start):
        return cell[f"v_hold_{start}"]

    def fold(start):
        return cell[f"i_fold_{start}"]

    # trim[4] moves 16 units from f1 to f2, 32 units of difference current, for weight4 at the input
    gm1 = 32 * cell["unit_na"] * 1e-9 / weight4
    if not gm1 > 0:
        raise BenchError(f"unit.sp gives a trim unit of {cell['unit_na']:.4g} nA against a weight of "
                         f"{weight4 * 1e3:.4g} mV for trim[4]")

    # leak and the sample switches' charge together: three periods without drive
    if not hold(220) > 0 or not 0.9 ** 3 < hold(280) / hold(220) < 1.01 ** 3:
        raise BenchError(f"rrl.sp holds {hold(220):.4g} V and three periods later {hold(280):.4g} V with no drive")
    decay = (hold(280) / hold(220)) ** (1 / 3)

    def charge(start, stop):
        return hold(stop) - decay ** ((stop - start) / 20) * hold(start)

    # Cint: 8 nA for one period, which the samples at 200 and 220 us take between them
    step = charge(180, 200) + charge(200, 220)
    if not step > 0:
        raise BenchError(f"rrl.sp moves the hold by {step:.4g} V for a charge of {INJECTION * PERIOD:.4g} C")
    c_int = INJECTION * PERIOD / step
    leak = -math.log(decay) * c_int / PERIOD

    # Gm3: a period of the +2 mV square wave and one of the -2 mV square wave, each step of 4 mV seen
    # until the next edge. The period between them starts without a step, and with the ties closed at
    # both edges it reads minus half of a full period's step, where ties closed once a period would
    # read minus one.
    plus, minus = charge(40, 60), charge(80, 100)
    if plus == minus:
        raise BenchError("rrl.sp leaves the hold where it was through the square waves")
    slip = charge(60, 80) / (plus - minus) * 2
    if not -0.65 < slip < -0.35:
        raise BenchError(f"rrl.sp reads {slip:.3g} of a period's step over the period without a step at its start, "
                         "where ties at both edges read -0.5")
    gm3 = c_int * (plus - minus) / (2 * 2 * SENSE_SQUARE * SENSED)

    # Gm4: the fold current against the hold over the +-2 nA periods, and its full scale after +-80 nA.
    # The hold sits some 10 mV from zero there, where the tanh already bends by a few tenths of a
    # percent, so the slope is taken through the model's own tanh, which needs the full scale first.
    moved = (hold(140) - hold(120)) - (hold(160) - hold(140))
    if moved == 0:
        raise BenchError("rrl.sp leaves the hold where it was through the +-2 nA periods")
    gm4 = ((fold(140) - fold(120)) - (fold(160) - fold(140))) / moved
    if gm3 == 0 or gm4 == 0:
        raise BenchError(f"rrl.sp gives Gm3 {gm3:.4g} A/V and Gm4 {gm4:.4g} A/V")
    for _ in range(4):
        full = (full_scale(gm4, hold(340), fold(340)) + full_scale(gm4, hold(420), fold(420))) / 2
        if max(abs(fold(start)) for start in (120, 140, 160)) >= full:
            raise BenchError(f"rrl.sp gives fold currents beyond Gm4's full scale of {full:.4g} A in the +-2 nA periods")
        linear = {start: full * math.atanh(fold(start) / full) for start in (120, 140, 160)}
        gm4 = ((linear[140] - linear[120]) - (linear[160] - linear[140])) / moved
    full = (full_scale(gm4, hold(340), fold(340)) + full_scale(gm4, hold(420), fold(420))) / 2

    # First-order loop. A residual r leaves a square wave of 2r/beta peak to peak, which Gm3 sees in
    # full in both halves, and the leak adds to the correction's own conductance across Cint.
    conductance = 2 * gm3 * gm4 / (beta * gm1)
    printed.update({
        "gm1_us": gm1 * 1e6,
        "gm3_us": gm3 * 1e6,
        "sense_step_mv": (plus - minus) / 2 * 1e3,
        "c_int_pf": c_int * 1e12,
        "leak_ns": leak * 1e9,
        "gm4_us": gm4 * 1e6,
        "i_full4_na": full * 1e9,
        "correction_range_mv": full / gm1 * 1e3,
        "loop_tau_us": c_int / (conductance + leak) * 1e6,
    })
    if leak > 0:
        printed["loop_dc_gain"] = conductance / leak
    return {"G_M1": gm1, "G_M3": gm3, "C_INT": c_int, "G_LEAK": leak, "G_M4": gm4, "I_FULL4": full}


def full_scale(gm4, voltage, current):
    """Gm4's full-scale current (A) that the model's I tanh(G_M4 V / I) needs to give current at voltage.
    Cint stops near -0.26 V on one side at tt and ss_cold, where the tanh is still a fifth short of its end."""
    if not (voltage * gm4 * current > 0 and abs(current) < abs(gm4 * voltage)):
        raise BenchError(f"rrl.sp gives {current:.4g} A at {voltage:.4g} V on the hold, which Gm4 of {gm4:.4g} A/V "
                         "cannot give within its small-signal slope")
    current, slope = abs(current), abs(gm4 * voltage)
    low, high = current, current
    while high * math.tanh(slope / high) < current:
        high *= 2
    for _ in range(100):
        middle = (low + high) / 2
        if middle * math.tanh(slope / middle) < current:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# Model runs

def model_defaults():
    text = MODEL_SOURCES[1].read_text()
    return {name: float(value) for name, value in re.findall(r"parameter real (\w+)\s*=\s*([-+0-9.eE]+)", text)}


def trim_offset(parameters, code, half):
    """Offset (V) that the trim takes off, from mid-scale with the half unit on its calibration side, as the model."""
    step = parameters["TRIM_STEP"]
    weights = [2 ** k * step + parameters[f"TRIM_ERROR{k}"] for k in range(6)]
    total = parameters["TRIM_HALF"] if half else 0.0
    total += sum(weights[k] for k in range(5) if code >> k & 1)
    return total - (0 if code >> 5 & 1 else weights[5])


def compile_model(parameters, folder):
    # The make targets of the long records read this list; the bench itself never reads it back.
    (folder / "model_parameters.txt").write_text(
        "".join(f"{name} = {value!r}\n" for name, value in parameters.items()))
    binary = folder / "model.vvp"
    overrides = [f"-Pmodel_tb.{name}={value!r}" for name, value in parameters.items()]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *overrides, *map(str, MODEL_SOURCES)],
                          capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not binary.is_file():
        raise BenchError(f"iverilog failed; see {folder / 'iverilog.log'}")
    return binary


def run_model(binary, folder, name, plusargs):
    record = folder / f"{name}.txt"
    record.unlink(missing_ok=True)
    arguments = [f"+record={record}", *(f"+{key}={value!r}" if isinstance(value, float) else f"+{key}={value}"
                                        for key, value in plusargs.items())]
    done = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not record.is_file():
        raise BenchError(f"the model run {name} failed; see {log}")
    return record


# Main

def main():
    try:
        header, netlist, folder, vdd = settings()
        values = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT}
        parameters, offset, printed = block_parameters(values, folder, vdd)
        binary = compile_model(parameters, folder)

        # model on the chip bench's stimulus, with the logic in the loop
        record = run_model(binary, folder, "model_chip", {"stimulus": "chip", "stop": CHIP_STOP,
                                                          "flip": CHIP_FLIP, "vos": offset})
        chip = measure.measure_chip(measure.read_waves(record, measure.CHIP_COLUMNS), CHIP_FLIP, CHIP_PERIODS, 1, vdd)

        # model and transistors on the shared stimulus
        shared = {"RELEASE": RELEASE, "RELEASE_END": RELEASE + 1e-9, "FLIP": FLIP, "FLIP_END": FLIP + 100e-9,
                  "STOP": SHARED_STOP}
        record = run_model(binary, folder, "model_short", {"stimulus": "short", "stop": SHARED_STOP, "sample": 2e-9,
                                                           "release": RELEASE, "flip": FLIP, "vos": offset,
                                                           "rrl": 1})
        columns = ("outp", "outn", "inp", "inn", "clk_chop")
        model_gain = model_measure.chopped_gain(measure.read_waves(record, columns), FLIP, SHARED_PERIODS,
                                                SHARED_DISCARD, RELEASE, vdd)
        ngspice("chopped", dict(values, **shared), folder)
        transistor_gain = model_measure.chopped_gain(measure.read_waves(folder / "chopped.txt", columns), FLIP,
                                                     SHARED_PERIODS, SHARED_DISCARD, RELEASE, vdd)
    except (BenchError, MeasureError, OSError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1

    results = {
        "gain_error_pct": 100 * (model_gain - transistor_gain) / transistor_gain,
        "gain_vv": chip["gain_vv"],
        "offset_uv": chip["offset_uv"],
        "ripple_mvpp": chip["ripple_mvpp"],
        "ready_cycles": chip["ready_cycles"],
        "code": chip["code"],
        "model_short_gain_vv": model_gain,
        "transistor_short_gain_vv": transistor_gain,
        **printed,
    }
    own = resource.getrusage(resource.RUSAGE_SELF)
    results["cpu_s"] = cpu_seconds() + own.ru_utime + own.ru_stime
    try:
        measure.check_figures(results)
    except MeasureError as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1
    measure.print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
