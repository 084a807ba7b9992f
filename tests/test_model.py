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
sys.path.insert(0, str(ROOT / "scripts"))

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
