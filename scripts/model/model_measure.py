# Figures that the model bench takes from its block runs and from the chopped records

import math
from pathlib import Path
import sys

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

TRIM_CODES = ("c31", "c32", "c33", "c34", "c36", "c40", "c48", "c32_h0")
# Codes that set one bit above mid-scale, for the weights of trim[0] to trim[4]
BIT_CODES = ("c33", "c34", "c36", "c40", "c48")


def finite(name, value):
    if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
        raise MeasureError(f"{name} is {value!r}, not a finite number")
    return float(value)


# Trim DAC

def trim_weights(offsets):
    """Weights of the six bits and the half unit from the follower's offsets (V) at a few codes.

    A weight is positive when setting its bit lowers the offset, as the search expects.
    """
    missing = [code for code in TRIM_CODES if code not in offsets]
    if missing:
        raise MeasureError(f"no follower offset at {', '.join(missing)}")
    vos = {code: finite(f"offset at {code}", offsets[code]) for code in TRIM_CODES}

    weights = [vos["c32"] - vos[code] for code in BIT_CODES]
    msb_step = vos["c31"] - vos["c32"]
    weights.append(msb_step + sum(weights))
    step = sum(weights[:5]) / 31
    if step <= 0:
        raise MeasureError(f"the trim step comes out as {step * 1e3:.4g} mV: a higher code does not lower the offset")
    return {
        "weights": weights,
        "step": step,
        "errors": [weight - 2 ** k * step for k, weight in enumerate(weights)],
        "msb_error": msb_step - step,
        "half": vos["c32_h0"] - vos["c32"],
        "offset": vos["c32_h0"],
    }


# Integration slope

def line_fit(t, y, start, stop, least=10):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < least:
        raise MeasureError(f"fewer than {least} samples between {start:.9g} s and {stop:.9g} s")
    slope, intercept = np.polyfit(t[inside], y[inside], 1)
    return float(slope), float(intercept)


def integration_fu(waves, releases, lead, span, delta, vdd=None):
    """Unity-gain frequency from the open-loop ramps after the first two releases of the balance.

    The second trial's code lowers the offset by delta (V), so the difference of the slopes is
    2 pi f_u delta whatever the offset, the balance residue or the latch load add to both.
    """
    t = waves["time"]
    output = waves["outp"] - waves["outn"]
    falls = measure.edges(t, waves["bal"], vdd, rising=False)
    if falls.size != len(releases) or len(releases) < 2:
        raise MeasureError(f"{falls.size} releases of the balance, {len(releases)} expected")
    for fall, expected in zip(falls, releases):
        if abs(fall - expected) > 0.1e-6:
            raise MeasureError(f"the balance is released at {fall:.9g} s, not near {expected:.9g} s")
    slopes = [line_fit(t, output, fall + lead, fall + lead + span)[0] for fall in falls[:2]]
    delta = finite("the trim difference", delta)
    if delta <= 0:
        raise MeasureError(f"the trim difference between the trials is {delta * 1e3:.4g} mV, not positive")
    fu = (slopes[0] - slopes[1]) / (2 * math.pi * delta)
    if not math.isfinite(fu) or fu <= 0:
        raise MeasureError(f"the integration slopes {slopes[0]:.4g} and {slopes[1]:.4g} V/s give no positive f_u")
    return fu, slopes


# Chopper edges

def settle_delay(t, y, edge, before, after, lead=50e-9, span=0.6e-6):
    """Area delay from the clock edge: the integral of the part of the step still to come."""
    start, stop = edge - lead, edge + span
    low = measure.mean(t, y, *before)
    high = measure.mean(t, y, *after)
    if abs(high - low) < 1e-6:
        raise MeasureError(f"no step at the edge at {edge:.9g} s")
    remaining = (high - y) / (high - low)
    return measure.integral(t, remaining, start, stop) - lead, high - low


def edge_timing(waves, vdd=None, lead=50e-9, span=0.6e-6):
    """Capacitors, settling delays and dead time from four chopper edges.

    The first two edges step the input plates of Cin with the outputs still, the next two step the
    CH2 plates of Cfb with the input still, and the OTA inputs are held by ammeters throughout.
    """
    t = waves["time"]
    rising = measure.edges(t, waves["clk_chop"], vdd)
    falling = measure.edges(t, waves["clk_chop"], vdd, rising=False)
    clock = np.sort(np.concatenate((rising, falling)))
    if clock.size != 4:
        raise MeasureError(f"{clock.size} clk_chop edges, four expected")

    vc = waves["cinp"] - waves["cinn"]
    vf = waves["xnet.fbp"] - waves["xnet.fbn"]
    current = waves["i(vgp)"] - waves["i(vgn)"]
    phs = measure.edges(t, waves["phs"], vdd)
    phx = measure.edges(t, waves["phx"], vdd)

    delays, capacitors, dead = {"cin": [], "cfb": []}, {"cin": [], "cfb": []}, []
    for number, edge in enumerate(clock):
        gap = np.diff(clock).min()
        before = (edge - gap / 4, edge - lead)
        after = (edge + span, edge + 1.5 * span)
        name, plate = ("cin", vc) if number < 2 else ("cfb", vf)
        delay, step = settle_delay(t, plate, edge, before, after, lead, span)
        charge = measure.integral(t, current, edge - lead, edge + span)
        delays[name].append(delay)
        capacitors[name].append(abs(charge / step))

        closing = phs if edge in rising else phx
        later = closing[closing > edge]
        if later.size == 0 or later[0] - edge > 1e-6:
            raise MeasureError(f"no chopper phase closes within 1 us of the edge at {edge:.9g} s")
        dead.append(later[0] - edge)

    return {
        "cin": float(np.mean(capacitors["cin"])),
        "cfb": float(np.mean(capacitors["cfb"])),
        "ch1_delay": float(np.mean(delays["cin"])),
        "ch2_delay": float(np.mean(delays["cfb"])),
        "dead": float(np.mean(dead)),
    }


# Chopped gain

def chopped_gain(waves, flip, periods, discard, start, vdd=None):
    """Gain from windows of whole chopping periods before and after the input flip.

    Each window ends or starts on the rising clk_chop edge of the flip, and its first
    discard periods are dropped. Nothing of the windows may come before start.
    """
    if not 0 <= discard < periods:
        raise MeasureError(f"discard {discard} must be at least 0 and below periods {periods}")
    t = waves["time"]
    chop = measure.edges(t, waves["clk_chop"], vdd)
    if chop.size < 3:
        raise MeasureError(f"{chop.size} rising clk_chop edges, too few for a period")
    _, plus, minus = measure.flip_windows(chop, flip, periods, discard)
    if plus[0] < start:
        raise MeasureError(f"the plus window starts at {plus[0]:.9g} s, before {start:.9g} s")

    output = waves["outp"] - waves["outn"]
    source = waves["inp"] - waves["inn"]
    in_plus, in_minus = measure.mean(t, source, *plus), measure.mean(t, source, *minus)
    if in_plus == in_minus:
        raise MeasureError("the input does not change across the flip")
    gain = (measure.mean(t, output, *plus) - measure.mean(t, output, *minus)) / (in_plus - in_minus)
    if not math.isfinite(gain) or gain == 0:
        raise MeasureError(f"the gain comes out as {gain}")
    return gain


def held_ratio(gain_held, loop_real, loop_imag):
    """Cin/Cfb of the network from the held closed-loop gain and the loop gain at the same frequency."""
    loop = complex(finite("loop gain, real part", loop_real), finite("loop gain, imaginary part", loop_imag))
    if abs(loop) < 1:
        raise MeasureError(f"the loop gain {abs(loop):.4g} is below 1")
    return finite("the held gain", gain_held) * abs(1 + 1 / loop)
