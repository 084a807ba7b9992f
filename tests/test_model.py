# Measurement code of the model bench, and the sign of the model's trim

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts" / "measure"))
sys.path.insert(0, str(ROOT / "scripts" / "model"))

import measure  # noqa: E402
import model_bench  # noqa: E402
import model_calibration  # noqa: E402
import model_measure  # noqa: E402
import model_ripple  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2
PERIOD = 20e-6


def square(t, period=PERIOD, delay=0.0):
    """Clock that rises at every multiple of the period, with 5 ns ramps."""
    phase = np.mod(t - delay, period)
    return VDD * np.clip(np.minimum(phase / 5e-9, (period / 2 - phase) / 5e-9 + 1), 0, 1)


# Trim weights

def offsets(step=0.35e-3, msb_error=0.05e-3, half=0.17e-3, mid=0.2e-3):
    # bit k lowers the offset by 2^k steps; the MSB's step from code 31 to 32 is one step plus msb_error
    return {
        "c32": mid,
        "c33": mid - step,
        "c34": mid - 2 * step,
        "c36": mid - 4 * step,
        "c40": mid - 8 * step,
        "c48": mid - 16 * step,
        "c31": mid + step + msb_error,
        "c32_h0": mid + half,
    }


def test_trim_weights_known_dac():
    trim = model_measure.trim_weights(offsets())
    assert trim["step"] == pytest.approx(0.35e-3, rel=1e-9)
    assert trim["msb_error"] == pytest.approx(0.05e-3, rel=1e-9)
    assert trim["half"] == pytest.approx(0.17e-3, rel=1e-9)
    assert trim["offset"] == pytest.approx(0.37e-3, rel=1e-9)
    assert trim["errors"][:5] == pytest.approx([0] * 5, abs=1e-12)
    # the MSB carries the step error alone
    assert trim["errors"][5] == pytest.approx(0.05e-3, rel=1e-9)
    assert trim["weights"][5] == pytest.approx(32 * 0.35e-3 + 0.05e-3, rel=1e-9)


def test_trim_weights_refuse_a_dac_that_raises_the_offset():
    with pytest.raises(MeasureError, match="does not lower"):
        model_measure.trim_weights(offsets(step=-0.35e-3))


def test_trim_weights_refuse_missing_and_garbled_codes():
    partial = offsets()
    del partial["c36"]
    with pytest.raises(MeasureError, match="c36"):
        model_measure.trim_weights(partial)
    garbled = offsets()
    garbled["c40"] = math.nan
    with pytest.raises(MeasureError, match="c40"):
        model_measure.trim_weights(garbled)


# Integration slope

def ramps(fu=3e6, delta=1.4e-3, offset=0.3e-3, releases=(10e-6, 22e-6)):
    t = np.arange(0, 32e-6, 10e-9)
    bal = np.where((t < releases[0]) | ((t >= 20e-6) & (t < releases[1])), VDD, 0.0)
    rate = 2 * math.pi * fu
    output = np.zeros_like(t)
    for release, vos in zip(releases, (offset, offset - delta)):
        after = (t >= release) & (t < release + 9.9e-6)
        # 5 mV residue and a 50 ns delay, the same in both trials
        output[after] = 5e-3 + rate * vos * np.maximum(t[after] - release - 50e-9, 0)
    return {"time": t, "outp": 0.6 + output / 2, "outn": 0.6 - output / 2, "bal": bal}


def test_integration_fu_known_rate():
    fu, slopes = model_measure.integration_fu(ramps(), (10e-6, 22e-6), 0.5e-6, 4e-6, 1.4e-3, VDD)
    assert fu == pytest.approx(3e6, rel=1e-4)
    assert slopes[0] == pytest.approx(2 * math.pi * 3e6 * 0.3e-3, rel=1e-4)


def test_integration_fu_refuses_swapped_trials():
    waves = ramps(delta=-1.4e-3)
    with pytest.raises(MeasureError, match="no positive f_u"):
        model_measure.integration_fu(waves, (10e-6, 22e-6), 0.5e-6, 4e-6, 1.4e-3, VDD)


def test_integration_fu_refuses_a_missing_release():
    waves = ramps()
    waves["bal"] = np.where(waves["time"] < 10e-6, VDD, 0.0)
    with pytest.raises(MeasureError, match="1 releases"):
        model_measure.integration_fu(waves, (10e-6, 22e-6), 0.5e-6, 4e-6, 1.4e-3, VDD)


# Chopper edges

def edge_record(tau_in=30e-9, tau_fb=10e-9, dead=8e-9, cin=7.8e-12, cfb=0.49e-12):
    t = np.unique(np.concatenate((np.arange(0, 42e-6, 20e-9),
                                  *(edge + np.arange(-100e-9, 500e-9, 0.2e-9) for edge in (10e-6, 20e-6, 30e-6, 40e-6)))))
    clock = np.where(t < 9e-6, 0.0, square(t, delay=10e-6))
    level = np.where(clock > VDD / 2, 1.0, -1.0)
    vc = np.zeros_like(t)
    vf = np.zeros_like(t)
    current = np.zeros_like(t)
    phs = np.zeros_like(t)
    phx = np.zeros_like(t)
    for number, edge in enumerate((10e-6 + 2.5e-9, 20e-6 + 2.5e-9, 30e-6 + 2.5e-9, 40e-6 + 2.5e-9)):
        new = 1.0 if number % 2 == 0 else -1.0
        tau, size, capacitor = (tau_in, 20e-3, cin) if number < 2 else (tau_fb, 80e-3, cfb)
        inside = (t >= edge) & (t < edge + 10e-6)
        progress = np.where(t[inside] < edge + dead, 0.0, 1 - np.exp(-(t[inside] - edge - dead) / tau))
        value = -new * size + 2 * new * size * progress
        rate = np.where(t[inside] < edge + dead, 0.0, 2 * new * size / tau * np.exp(-(t[inside] - edge - dead) / tau))
        target = vc if number < 2 else vf
        target[inside] = value
        current[inside] = capacitor * rate
        closing = phs if new > 0 else phx
        closing[inside & (t >= edge + dead)] = VDD
    # settled levels between the steps
    vc[t < 10e-6 + 2.5e-9] = -20e-3
    vf[(t >= 25e-6) & (t < 30e-6 + 2.5e-9)] = -80e-3
    return {"time": t, "clk_chop": clock, "phs": phs, "phx": phx, "cinp": 0.35 + vc / 2, "cinn": 0.35 - vc / 2,
            "xnet.fbp": 0.6 + vf / 2, "xnet.fbn": 0.6 - vf / 2, "i(vgp)": current / 2, "i(vgn)": -current / 2}


def test_edge_timing_known_network():
    timing = model_measure.edge_timing(edge_record(), VDD)
    assert timing["cin"] == pytest.approx(7.8e-12, rel=5e-3)
    assert timing["cfb"] == pytest.approx(0.49e-12, rel=5e-3)
    assert timing["ch1_delay"] == pytest.approx(8e-9 + 30e-9, abs=0.5e-9)
    assert timing["ch2_delay"] == pytest.approx(8e-9 + 10e-9, abs=0.5e-9)
    assert timing["dead"] == pytest.approx(8e-9, abs=0.2e-9)


def test_edge_timing_tells_the_two_sides_apart():
    slow_feedback = model_measure.edge_timing(edge_record(tau_in=10e-9, tau_fb=30e-9), VDD)
    assert slow_feedback["ch2_delay"] - slow_feedback["ch1_delay"] == pytest.approx(20e-9, abs=0.5e-9)


def test_edge_timing_refuses_a_missing_edge():
    waves = edge_record()
    waves["clk_chop"] = np.where(waves["time"] > 35e-6, VDD, waves["clk_chop"])
    with pytest.raises(MeasureError, match="edges, four expected"):
        model_measure.edge_timing(waves, VDD)


# Chopped gain

def chopped_record(gain=15.9, flip=60e-6, ripple=3e-3, stop=100.5e-6):
    t = np.arange(0, stop, 2e-9)
    clock = square(t)
    source = np.where(t < flip, 2e-3, -2e-3)
    # the offset's square wave, and a settling tail after the release and after the flip
    output = gain * source + ripple * np.where(clock > VDD / 2, 1, -1)
    output += 0.05 * np.exp(-np.maximum(t - 15e-6, 0) / 1e-6) * (t > 15e-6)
    output += 0.02 * np.exp(-np.maximum(t - flip, 0) / 1e-6) * (t > flip)
    return {"time": t, "outp": 0.6 + output / 2, "outn": 0.6 - output / 2, "inp": 0.35 + source / 2,
            "inn": 0.35 - source / 2, "clk_chop": clock}


def test_chopped_gain_known_answer():
    gain = model_measure.chopped_gain(chopped_record(), 60e-6, 2, 1, 15e-6, VDD)
    assert gain == pytest.approx(15.9, rel=2e-4)


def test_chopped_gain_sign_follows_the_output():
    gain = model_measure.chopped_gain(chopped_record(gain=-15.9), 60e-6, 2, 1, 15e-6, VDD)
    assert gain == pytest.approx(-15.9, rel=2e-4)


def test_chopped_gain_refuses_a_window_before_the_start():
    with pytest.raises(MeasureError, match="before"):
        model_measure.chopped_gain(chopped_record(stop=120.5e-6), 60e-6, 3, 1, 30e-6, VDD)


def test_chopped_gain_refuses_a_short_record():
    with pytest.raises(MeasureError, match="too few clk_chop edges"):
        model_measure.chopped_gain(chopped_record(stop=90e-6), 60e-6, 2, 1, 15e-6, VDD)


def test_held_ratio():
    # a loop gain of 20 at -90 deg lowers the held gain by the factor |1 + 1/T|
    assert model_measure.held_ratio(16.0 / abs(1 + 1 / complex(0, -20)), 0.0, -20.0) == pytest.approx(16.0, rel=1e-12)
    with pytest.raises(MeasureError, match="below 1"):
        model_measure.held_ratio(16.0, 0.5, 0.0)


# Bench plumbing

def test_figures_refuse_missing_and_garbled_lines():
    text = "a0 = 1.2e4\nbeta = 0.0556\nhp_hz = nan\n"
    assert model_bench.figures(text, ["a0", "beta"], "deck") == {"a0": 1.2e4, "beta": 0.0556}
    with pytest.raises(model_bench.BenchError, match="no gout"):
        model_bench.figures(text, ["gout"], "deck")
    with pytest.raises(model_bench.BenchError, match="hp_hz"):
        model_bench.figures(text, ["hp_hz"], "deck")
    with pytest.raises(model_bench.BenchError, match="not a number"):
        model_bench.figures("a0 = 12x\n", ["a0"], "deck")


def test_fill_refuses_an_unfilled_deck(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(".include @HEADER@\n.include @NETLIST@\n")
    assert model_bench.fill(deck, {"HEADER": "h", "NETLIST": "n"}) == ".include h\n.include n\n"
    with pytest.raises(model_bench.BenchError, match="@NETLIST@"):
        model_bench.fill(deck, {"HEADER": "h"})


def test_bench_refuses_to_run_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


# Long records

def test_trim_offset_of_known_codes():
    parameters = {"TRIM_STEP": 0.35e-3, "TRIM_HALF": 0.17e-3, **{f"TRIM_ERROR{k}": 0.0 for k in range(6)}}
    parameters["TRIM_ERROR5"] = 0.05e-3
    assert model_bench.trim_offset(parameters, 32, False) == 0.0
    assert model_bench.trim_offset(parameters, 34, True) == pytest.approx(2 * 0.35e-3 + 0.17e-3, rel=1e-12)
    # code 31 clears the MSB and sets the rest: one step and the MSB's error the other way
    assert model_bench.trim_offset(parameters, 31, False) == pytest.approx(-0.35e-3 - 0.05e-3, rel=1e-12)
    assert model_bench.trim_offset(parameters, 0, False) == pytest.approx(-32 * 0.35e-3 - 0.05e-3, rel=1e-12)


def test_read_parameters_refuses_garbled_lines(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("A0 = 15410.8\nF_U = 2.9e6\n")
    assert model_ripple.read_parameters(good) == {"A0": 15410.8, "F_U": 2.9e6}
    bad = tmp_path / "bad.txt"
    bad.write_text("A0 = 15410.8\nF_U 2.9e6\n")
    with pytest.raises(MeasureError, match="line 2"):
        model_ripple.read_parameters(bad)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasureError, match="no parameters"):
        model_ripple.read_parameters(empty)


def test_spectrum_of_a_known_square_wave():
    t = np.arange(0, 1.2e-3, 10e-9)
    clock = square(t)
    output = 2.5e-3 * np.where(clock > VDD / 2, 1.0, -1.0) + 30e-3
    waves = {"time": t, "clk_chop": clock, "outp": 0.6 + output / 2, "outn": 0.6 - output / 2}
    frequency, amplitude, _ = model_ripple.spectrum(waves, 140e-6, 50)
    assert frequency[50] == pytest.approx(50e3, rel=1e-6)
    assert amplitude[0] == pytest.approx(30e-3, rel=1e-3)
    assert amplitude[50] == pytest.approx(4 / math.pi * 2.5e-3, rel=5e-3)
    assert amplitude[150] == pytest.approx(4 / math.pi * 2.5e-3 / 3, rel=5e-3)
    with pytest.raises(MeasureError, match="edges after"):
        model_ripple.spectrum(waves, 140e-6, 60)


def test_calibration_draws_repeat_for_a_seed():
    nominal = {"TRIM_STEP": 0.35e-3, "TRIM_HALF": 0.17e-3, "VOS_MID": -0.1e-3,
               **{f"TRIM_ERROR{k}": 0.0 for k in range(6)}}
    assert model_calibration.draw(7, nominal) == model_calibration.draw(7, nominal)
    assert model_calibration.draw(7, nominal) != model_calibration.draw(8, nominal)


def test_calibration_summary_picks_the_worst_of_either_sign():
    runs = [{"seed": 1, "before": 1e-3, "after": 0.2e-3, "cycles": 106},
            {"seed": 2, "before": -2e-3, "after": -0.6e-3, "cycles": 106},
            {"seed": 3, "before": 0.5e-3, "after": 0.1e-3, "cycles": 107}]
    for order in (runs, runs[::-1]):
        figures = model_calibration.summary(order)
        assert figures["worst"]["seed"] == 2
        assert figures["inside"] == 2
        assert figures["cycles"] == [106, 107]
    swapped = [dict(run, after=-run["after"]) for run in runs]
    assert model_calibration.summary(swapped)["worst"]["seed"] == 2
    with pytest.raises(MeasureError, match="no seeds"):
        model_calibration.summary([])


# Sign of the model's trim, in Icarus

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
@pytest.mark.parametrize("vos, low, high", [(1.5e-3, 36, 37), (-1.5e-3, 27, 28)])
def test_model_search_moves_the_code_against_the_offset(tmp_path, vos, low, high):
    binary = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, model_bench.MODEL_SOURCES)], check=True)
    record = tmp_path / "chip.txt"
    subprocess.run(["vvp", "-n", str(binary), "+stimulus=chip", f"+record={record}", "+stop=120e-6",
                    "+sample=100e-9", f"+vos={vos}"], check=True, capture_output=True)
    waves = measure.read_waves(record, ("ready", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0"))
    assert waves["ready"][-1] > VDD / 2
    code = sum(int(waves[f"trim{k}"][-1] > VDD / 2) << k for k in range(6))
    # 0.33 mV a code at the default parameters: the search ends up to one code above the null
    assert low <= code <= high


def test_testbench_defaults_are_the_models():
    pattern = r"parameter real (\w+)\s*=\s*([-+0-9.eE]+)"
    model = dict(re.findall(pattern, (ROOT / "rtl" / "vouchop_model.sv").read_text()))
    bench = dict(re.findall(pattern, (ROOT / "benches" / "model" / "model_tb.sv").read_text()))
    assert bench
    for name, value in bench.items():
        assert float(model[name]) == float(value), name


# Loop values from the cell runs

def loop_cell(unit_na=40.0, gm3=-0.5e-6, gm4=-4e-6, full=3e-7, capacitance=8e-12, leak=2e-9, slip=-0.5):
    """rrl.sp's figures for a cell of known values, built with the sampled map that the bench reads."""
    decay = math.exp(-leak * 20e-6 / capacitance)
    square = gm3 * 4e-3 * model_bench.SENSED
    drive = {40: square, 60: -slip * -square, 80: -square, 100: 0.0, 120: 2e-9 * 19.5e-6, 140: 2e-9 * 0.5e-6 - 2e-9 * 19.5e-6,
             160: -2e-9 * 0.5e-6, 180: 8e-9 * 19.5e-6, 200: 8e-9 * 0.5e-6, 220: 0.0, 240: 0.0, 260: 0.0}
    hold = {40: 0.0}
    for start in range(40, 280, 20):
        hold[start + 20] = decay * hold[start] + drive[start] / capacitance
    hold[340], hold[420] = 0.9, -0.4
    cell = {"unit_na": unit_na}
    for start, value in hold.items():
        cell[f"v_hold_{start}"] = value
        cell[f"i_fold_{start}"] = full * math.tanh(gm4 * value / full)
    return cell


def test_loop_values_of_a_known_cell():
    printed = {}
    values = model_bench.loop_values(loop_cell(), 5e-3, 0.06, printed)
    assert values["G_M1"] == pytest.approx(32 * 40e-9 / 5e-3, rel=1e-12)
    assert values["C_INT"] == pytest.approx(8e-12, rel=1e-9)
    assert values["G_LEAK"] == pytest.approx(2e-9, rel=1e-6)
    assert values["G_M3"] == pytest.approx(-0.5e-6, rel=1e-9)
    # the tanh's slope and its full scale back, though the hold sits 7 mV from zero and -0.4 V is not yet flat
    assert values["G_M4"] == pytest.approx(-4e-6, rel=1e-6)
    assert values["I_FULL4"] == pytest.approx(3e-7, rel=1e-6)
    conductance = 2 * values["G_M3"] * values["G_M4"] / (0.06 * values["G_M1"])
    assert printed["loop_tau_us"] == pytest.approx(8e-12 / (conductance + 2e-9) * 1e6, rel=1e-9)
    assert printed["loop_dc_gain"] == pytest.approx(conductance / 2e-9, rel=1e-9)
    assert printed["correction_range_mv"] == pytest.approx(values["I_FULL4"] / values["G_M1"] * 1e3, rel=1e-12)
    assert printed["sense_step_mv"] == pytest.approx(-0.5e-6 * 4e-3 * model_bench.SENSED / 8e-12 * 1e3, rel=1e-9)


def test_loop_values_without_a_leak_and_with_a_negative_conductance():
    printed = {}
    values = model_bench.loop_values(loop_cell(leak=0.0), 5e-3, 0.06, printed)
    assert values["G_LEAK"] == 0.0
    assert values["C_INT"] == pytest.approx(8e-12, rel=1e-9)
    assert "loop_dc_gain" not in printed
    values = model_bench.loop_values(loop_cell(leak=-0.05e-9), 5e-3, 0.06, printed)
    assert values["G_LEAK"] == pytest.approx(-0.05e-9, rel=1e-6)


def test_loop_values_swapped_ch4_turns_gm3_over():
    assert model_bench.loop_values(loop_cell(gm3=0.5e-6), 5e-3, 0.06, {})["G_M3"] == pytest.approx(0.5e-6, rel=1e-9)


def test_loop_values_refuse_ties_once_a_period():
    with pytest.raises(model_bench.BenchError, match="ties at both edges"):
        model_bench.loop_values(loop_cell(slip=-1.0), 5e-3, 0.06, {})


def test_loop_values_refuse_a_broken_cell():
    growing = loop_cell()
    growing["v_hold_280"] = 1.2 * growing["v_hold_220"]
    with pytest.raises(model_bench.BenchError, match="no drive"):
        model_bench.loop_values(growing, 5e-3, 0.06, {})
    flat = loop_cell()
    flat["i_fold_340"], flat["i_fold_420"] = flat["i_fold_420"], flat["i_fold_340"]
    with pytest.raises(model_bench.BenchError, match="cannot give"):
        model_bench.loop_values(flat, 5e-3, 0.06, {})
    dead = loop_cell(gm3=0.0)
    with pytest.raises(model_bench.BenchError, match="square waves"):
        model_bench.loop_values(dead, 5e-3, 0.06, {})
    stuck = loop_cell()
    for start in (120, 140, 160):
        stuck[f"v_hold_{start}"] = 0.0
    with pytest.raises(model_bench.BenchError, match="where it was"):
        model_bench.loop_values(stuck, 5e-3, 0.06, {})


def test_full_scale_of_a_known_tanh():
    for voltage in (1.0, 0.2, -0.1, -0.6):
        current = 3e-7 * math.tanh(-4e-6 * voltage / 3e-7)
        assert model_bench.full_scale(-4e-6, voltage, current) == pytest.approx(3e-7, rel=1e-9)
    # beyond the small-signal slope, or of the other sign, no tanh gives it
    with pytest.raises(model_bench.BenchError, match="cannot give"):
        model_bench.full_scale(-4e-6, 0.1, -0.5e-6)
    with pytest.raises(model_bench.BenchError, match="cannot give"):
        model_bench.full_scale(-4e-6, 0.5, 2e-7)


# The loop in the model, in Icarus

DEFAULTS = model_bench.model_defaults()
SLOW = {"C_INT": 8 * DEFAULTS["C_INT"], "G_LEAK": 0.0}


def build(folder, name, overrides):
    binary = folder / f"{name}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                    *(f"-Pmodel_tb.{name}={value!r}" for name, value in overrides.items()),
                    *map(str, model_bench.MODEL_SOURCES)], check=True)
    return binary


def short_run(binary, folder, name, residual, stop, **plusargs):
    record = folder / f"{name}.txt"
    settings = {"stimulus": "short", "stop": stop, "release": 15e-6, "flip": 1.0, "input": 0.0, "flip_input": 0.0,
                "vos": residual + DEFAULTS["TRIM_HALF"], "sample": 100e-9, **plusargs}
    subprocess.run(["vvp", "-n", str(binary), f"+record={record}",
                    *(f"+{key}={value}" for key, value in settings.items())], check=True, capture_output=True)
    return measure.read_waves(record, ("outp", "outn", "clk_chop", "cal", "rrl", "correction"))


def at(waves, time):
    return float(np.interp(time, waves["time"], waves["correction"]))


needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.skip("needs Icarus")
    folder = tmp_path_factory.mktemp("loop")
    variants = {"default": {}, "slow": SLOW, "other": {"G_M3": -5e-6, "VOS3": 5e-3, "C_INT": 1e-12},
                "gm4_offset": {"VOS4": 20e-3}, "no_loop": {"G_M4": 0.0}}
    return folder, {name: build(folder, name, {"TIME_STEP": 5.0, **overrides}) for name, overrides in variants.items()}


@needs_icarus
def test_rrl_low_leaves_the_outputs_as_they_were(builds):
    folder, binaries = builds
    runs = [short_run(binaries[name], folder, f"low_{name}", 0.3e-3, 150e-6, rrl=0) for name in ("default", "other")]
    assert np.array_equal(runs[0]["outp"], runs[1]["outp"])
    assert np.array_equal(runs[0]["outn"], runs[1]["outn"])
    assert not np.any(runs[0]["correction"]) and not np.any(runs[1]["correction"])
    running = short_run(binaries["other"], folder, "high_other", 0.3e-3, 150e-6, rrl=1)
    assert not np.array_equal(running["outp"], runs[1]["outp"])
    # without Gm4 the loop has no way into the amplifier, whatever rrl does
    bare = short_run(binaries["no_loop"], folder, "high_no_loop", 0.3e-3, 150e-6, rrl=1)
    assert np.array_equal(bare["outp"], runs[0]["outp"])
    assert np.array_equal(bare["outn"], runs[0]["outn"])


@needs_icarus
def test_gm4_offset_stays_while_held(builds):
    folder, binaries = builds
    # Gm4 stays biased while the loop is held, so its offset is a steady correction, in cal as well
    waves = short_run(binaries["gm4_offset"], folder, "gm4_offset", 0.3e-3, 100e-6, rrl=0)
    full = DEFAULTS["I_FULL4"]
    expected = full * math.tanh(DEFAULTS["G_M4"] * 20e-3 / full) / DEFAULTS["G_M1"]
    assert expected < -0.1e-3
    assert waves["correction"] == pytest.approx(np.full(waves["time"].size, expected), rel=1e-6)


@needs_icarus
def test_loop_held_through_cal_and_one_period_after(builds):
    folder, binaries = builds
    # Gm3's offset of 5 mV would move Cint at once if the hold leaked
    waves = short_run(binaries["other"], folder, "hold", 0.3e-3, 100e-6, rrl=1)
    t = waves["time"]
    # cal falls at 15 us, the strobe at 20 us arms the counter, the one at 40 us releases the hold, and
    # the hold takes its first sample of a running Cint at 60 us
    assert not np.any(waves["correction"][t < 60e-6])
    assert at(waves, 61e-6) != 0.0


@needs_icarus
@pytest.mark.parametrize("rise, first", [(119.9e-6, 160e-6), (120.1e-6, 180e-6)])
def test_release_one_to_two_periods_after_rrl_rises(builds, rise, first):
    folder, binaries = builds
    # a strobe begins at every clk_chop rise; one that has begun before rrl rises does not count
    waves = short_run(binaries["default"], folder, f"release_{rise}", 0.3e-3, 200e-6, rrl=0, rrl_toggle=rise,
                      sample=20e-9)
    t = waves["time"]
    moved = t[waves["correction"] != 0.0]
    assert moved.size and moved[0] == pytest.approx(first, abs=40e-9)


@needs_icarus
def test_hold_moves_only_in_the_strobe(builds):
    folder, binaries = builds
    waves = short_run(binaries["default"], folder, "strobe", 0.3e-3, 130e-6, rrl=1, sample=2.5e-9)
    t = waves["time"]
    changes = t[1:][np.diff(waves["correction"]) != 0.0]
    rises = measure.edges(t, waves["clk_chop"])
    assert changes.size >= 4
    since = changes - rises[np.searchsorted(rises, changes) - 1]
    # T_DEAD from the clk_chop rise, and a step of the model
    assert np.all((since > 0) & (since < DEFAULTS["T_DEAD"] + 5e-9))


def held_voltage(correction):
    # V_hold behind a correction, through Gm4's tanh at the defaults
    full = DEFAULTS["I_FULL4"]
    return math.atanh(correction * DEFAULTS["G_M1"] / full) * full / DEFAULTS["G_M4"]


def predicted_steps(waves, leak, capacitance):
    """Steps of V_hold from one sample to the next, from the model's outputs and its loop equations:
    Gm3 sees outp - outn less its level at the end of the last dead time, CH4 follows clk_chop, and Cint
    integrates Gm3's current less its leak, from the held value after the sample."""
    t = waves["time"]
    output = waves["outp"] - waves["outn"]
    rises = measure.edges(t, waves["clk_chop"])
    dead = DEFAULTS["T_DEAD"]
    steps = []
    for k in range(3, 12):
        start, stop = rises[k], rises[k + 1]
        inside = (t > start + dead) & (t < stop)
        phs = t[inside] < start + 10e-6
        reference = np.where(phs, np.interp(start + dead, t, output), np.interp(start + 10e-6 + dead, t, output))
        sign = np.where(phs, 1.0, -1.0)
        current = DEFAULTS["G_M3"] * sign * (output[inside] - reference)
        current[(t[inside] > start + 10e-6) & (t[inside] < start + 10e-6 + dead)] = 0.0
        before = held_voltage(at(waves, start + 1e-6))
        voltage = before
        for step, value in zip(np.diff(t[inside]), current[:-1]):
            voltage += (value - leak * voltage) * step / capacitance
        steps.append((voltage - before, held_voltage(at(waves, stop + 1e-6)) - before))
    return np.array(steps)


@needs_icarus
@pytest.mark.parametrize("residual", [0.3e-3, -0.2e-3])
def test_loop_steps_follow_the_square_wave(builds, residual):
    folder, binaries = builds
    waves = short_run(binaries["slow"], folder, f"steps_{residual}", residual, 280e-6, rrl=1, sample=20e-9)
    steps = predicted_steps(waves, 0.0, SLOW["C_INT"])
    assert steps[:, 1] == pytest.approx(steps[:, 0], rel=0.02)
    # the loop takes off the residual, whatever its sign
    assert np.all(np.sign(steps[:, 1]) == -np.sign(residual))


@needs_icarus
def test_loop_steps_with_the_leak(builds):
    folder, binaries = builds
    waves = short_run(binaries["default"], folder, "steps_leak", 0.3e-3, 280e-6, rrl=1, sample=20e-9)
    steps = predicted_steps(waves, DEFAULTS["G_LEAK"], DEFAULTS["C_INT"])
    assert steps[:, 1] == pytest.approx(steps[:, 0], rel=0.02, abs=2e-5)


@needs_icarus
def test_rrl_fall_resets_and_rise_starts_from_the_null(builds):
    folder, binaries = builds
    falling = short_run(binaries["default"], folder, "fall", 0.3e-3, 300e-6, rrl=1, rrl_toggle=200.5e-6)
    t = falling["time"]
    assert at(falling, 199e-6) > 0.1e-3
    assert not np.any(falling["correction"][t > 200.6e-6])
    rising = short_run(binaries["default"], folder, "rise", 0.3e-3, 300e-6, rrl=0, rrl_toggle=105e-6)
    t = rising["time"]
    # the strobe at 120 us arms the counter, the one at 140 us releases the loop, and the first sample is at 160 us
    assert not np.any(rising["correction"][t < 160e-6])
    # The first sample takes some 0.4 of the final correction at the defaults, where a hold that kept
    # its value through the low rrl would start at the end.
    first = at(rising, 161e-6)
    assert 0 < first < 0.5 * at(rising, 299e-6)


# Loop records

import model_rrl  # noqa: E402
import model_rrl_drift  # noqa: E402


def test_rrl_draws_keep_the_calibration_draws():
    nominal = {"TRIM_STEP": 0.35e-3, "TRIM_HALF": 0.17e-3, "VOS_MID": -0.1e-3,
               **{f"TRIM_ERROR{k}": 0.0 for k in range(6)}}
    parameters, vos = model_rrl.draw(7, nominal)
    calibration, calibration_vos = model_calibration.draw(7, nominal)
    assert vos == calibration_vos
    assert {name: value for name, value in parameters.items() if name not in ("VOS3", "VOS4", "TIME_STEP")} == \
        {name: value for name, value in calibration.items() if name != "TIME_STEP"}
    for name in ("VOS3", "VOS4"):
        assert parameters[name] == model_rrl.draw(7, nominal)[0][name] != model_rrl.draw(8, nominal)[0][name]
    assert parameters["VOS3"] / model_rrl.SIGMA_VOS3 != parameters["VOS4"] / model_rrl.SIGMA_VOS4


def test_square_after_ready_of_a_known_record():
    t = np.arange(0, 260e-6, 20e-9)
    clock = square(t)
    ready = np.where(t > 111e-6, VDD, 0.0)
    # 4 mVpp until 140 us, then 1 mVpp, on a 20 mV level
    size = np.where(t < 140e-6, 4e-3, 1e-3)
    output = 0.5 * size * np.where(clock > VDD / 2, 1, -1) + 20e-3
    waves = {"time": t, "clk_chop": clock, "ready": ready, "outp": 0.6 + output / 2, "outn": 0.6 - output / 2}
    when, sizes = model_rrl.square_after_ready(waves, 6)
    assert when == pytest.approx(111e-6, abs=20e-9)
    assert sizes == pytest.approx([4e-3, 1e-3, 1e-3, 1e-3, 1e-3, 1e-3], rel=3e-3)
    with pytest.raises(MeasureError, match="8 needed"):
        model_rrl.square_after_ready(waves, 7)


def test_rrl_summary_picks_the_largest_square_wave():
    def run(seed, on, off):
        return {"seed": seed, "on": np.array([5e-3] * model_rrl.SETTLED_FROM + [on, on / 2]),
                "off": np.array([off, off])}
    runs = [run(1, 0.2e-3, 4e-3), run(2, 0.5e-3, 2e-3), run(3, 0.1e-3, 6e-3)]
    for order in (runs, runs[::-1]):
        figures = model_rrl.summary(order)
        assert figures["on_worst"]["seed"] == 2
        assert figures["off_worst"]["seed"] == 3
        assert figures["on_inside"] == 2
        assert figures["off_inside"] == 0
        assert figures["on_median"] == pytest.approx(0.2e-3)
    with pytest.raises(MeasureError, match="no seeds"):
        model_rrl.summary([])


DRIFT_TABLE = """# Trimmed offset against temperature

| Seed | Code | After trim, 27 C (mV) | Held, -40 C (mV) | Held, 85 C (mV) | Held, 27 C (mV) | Ripple estimate, worst end (mVpp) |
|---|---|---|---|---|---|---|
| 1 | 33 | -0.097 | -0.082 | -0.104 | -0.091 | 3.5 |
| 4 | 27 | -0.215 | -0.264 | -0.163 | -0.207 | 9.0 |
"""


def test_read_drift_of_a_known_table(tmp_path):
    path = tmp_path / "drift.md"
    path.write_text(DRIFT_TABLE)
    parts = model_rrl_drift.read_drift(path)
    assert [part["seed"] for part in parts] == [1, 4]
    assert parts[1]["code"] == 27
    assert parts[1]["-40"] == pytest.approx(-0.264e-3)
    assert parts[1]["85"] == pytest.approx(-0.163e-3)
    assert parts[0]["27"] == pytest.approx(-0.091e-3)


def test_read_drift_refuses_garbled_and_missing_tables(tmp_path):
    path = tmp_path / "drift.md"
    path.write_text(DRIFT_TABLE.replace("-0.264", "n/a"))
    with pytest.raises(MeasureError, match="line 6"):
        model_rrl_drift.read_drift(path)
    path.write_text(DRIFT_TABLE.replace("Held, 85 C (mV)", "Held, 80 C (mV)"))
    with pytest.raises(MeasureError, match="85 C"):
        model_rrl_drift.read_drift(path)
    path.write_text(DRIFT_TABLE.split("| 1 |")[0])
    with pytest.raises(MeasureError, match="no seeds"):
        model_rrl_drift.read_drift(path)
    with pytest.raises(MeasureError, match="cannot read"):
        model_rrl_drift.read_drift(tmp_path / "missing.md")
