# Chip model

rtl/vouchop_model.sv is a real-number model of the whole amplifier, written so that the calibration
logic can be simulated around it in Icarus and so that records too long for the transistors (ripple
spectra, calibration over many seeds) can be run at all. It integrates the differential mode of the
circuit at a fixed step of 1 ns. The common mode is held at vocm and is not modelled.

## How it works

CH1 drives the outer plate of Cin from the input through the source and switch resistance. The
feedback network sums charge at the OTA input, with Cfb driven from the outputs through CH2 and the
part switch, a parasitic capacitance Cp to ground, and the pseudo-resistor across each Cfb. We solve
these three nodes by a backward-Euler step, because the switch time constants are only a few steps
long. The OTA is a Miller integrator with the DC gain A0 and the unity-gain frequency f_u, fed from
the first stage through CH3, and an output stage that follows it with the second pole f_p2 into the
2 pF load. The charge that CH2 draws at each chopping edge comes out of that load, which gives the
spikes at the edges.

After every clk_chop edge all three choppers are open for T_DEAD, then the new phase closes. While
cal is high the choppers stay straight, the OTA inputs are tied to vocm, Cfb is parted to vocm and
the two Cin plates sit at the same input, so the integrator sees the first-stage offset alone at
full open-loop gain. The trim DAC takes its weights off that offset, and trimh takes off the half
unit. While bal is high the outputs are shorted; at its release the output starts from
BALANCE_RESIDUE - VOS2, the level that the second stage's own offset leaves. The latch sets cmp on
the rising edge of strobe to the sign of outp - outn + LATCH_OFFSET and holds it.

The sign is the circuit's. A higher code lowers outp - outn, and cmp is 1 while outp is above outn,
so the search keeps a bit while the offset is still positive. For example, with the tt defaults an
untrimmed offset of +1.5 mV ends at code 36 and one of -1.5 mV at code 27.

## Ports

| Port | Direction | Unit | Function |
|---|---|---|---|
| inp, inn | in | V | input, taken as the source voltages behind R_SOURCE |
| vos | in | V | first-stage offset of the part at code 100000 with the half unit on its calibration side |
| clk_chop | in | | chopping clock |
| cal, bal, strobe, trim[5:0], trimh | in | | from vouchop_cal |
| outp, outn | out | V | outputs at vocm |
| cmp | out | | latch result, 0 until the first strobe |

## Parameters

Every parameter has the tt figure of the model bench as its default. The model bench measures those
in the table below at each corner and passes them to Icarus with -P.

| Parameter | tt | ss_cold | ff_hot | Taken from |
|---|---|---|---|---|
| A0 (dB) | 83.76 | 85.14 | 82.92 | follower at mid-scale, 10 Hz (ota.sp) |
| F_U (MHz) | 2.936 | 3.172 | 2.858 | open-loop slopes at codes 32 and 36 in the calibration configuration (slope.sp) |
| F_P2 (MHz) | 12.8 | 15.2 | 11.1 | output conductance at 1 MHz against 2 pF (ota.sp) |
| CIN_CFB | 16.003 | 16.002 | 16.003 | held gain at 10 kHz times abs(1 + 1/T) (loop.sp) |
| BETA | 0.05866 | 0.05868 | 0.05865 | loop.sp at 10 kHz |
| C_FB (fF) | 485.5 | 533.3 | 437.6 | charge into the held OTA inputs at a CH2 edge (edges.sp) |
| F_HP (Hz) | 25.0 | 9.7 | 67.2 | closed-loop high-pass corner (loop.sp) |
| R_CH1 (kOhm) | 2.57 | 2.56 | 2.72 | settling delay of Cin after a CH1 edge, less T_DEAD and the source (edges.sp) |
| R_CH2 (kOhm) | 9.96 | 17.83 | 8.40 | settling delay of Cfb after a CH2 edge, less T_DEAD (edges.sp) |
| T_DEAD (ns) | 9.54 | 11.75 | 8.04 | clk_chop edge to the next phase (edges.sp) |
| TRIM_STEP (mV) | 0.3471 | 0.3434 | 0.3433 | follower offsets at codes 32, 33, 34, 36, 40, 48 (ota.sp) |
| MSB step error (mV) | 0.0025 | 0.0081 | -0.0001 | codes 31 and 32, carried in TRIM_ERROR5 (ota.sp) |
| TRIM_HALF (mV) | 0.1601 | 0.1586 | 0.1592 | code 32 with trimh high and low (ota.sp) |

TRIM_ERROR0 to TRIM_ERROR5 hold each bit's weight less its share of TRIM_STEP, so the measured
codes are reproduced exactly. The offset at mid-scale with the half unit on its calibration side
(vos_mid_mv, -0.095 mV at tt) is the vos of the typical part. R_SOURCE (1 kOhm) and C_LOAD (2 pF)
are the benches' own. VOS2, BALANCE_RESIDUE and LATCH_OFFSET default to zero, since a part without
mismatch has none, and the 200-seed record draws them. SWING (0.8 V) limits |outp - outn|; the
bench does not measure it, and 0.8 V is near where both outputs stopped at tt when a trial at code 0
ran the open-loop output into saturation. VOCM is 0.6 V.

## Model bench

scripts/model_bench.py is a command bench that signoff runs once per corner. It fills in the
decks of benches/model/ with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the project root, runs them in
$SIGNOFF_DIR, takes the parameters above from them, and then runs the model twice in Icarus:

- on the chip bench's stimulus (en at 5 us, +2 mV from before enable and -2 mV from 340 us) with
  rtl/vouchop_cal.sv in the loop, measured by scripts/measure.py chip, which gives the model's own
  gain_vv, offset_uv, ripple_mvpp, ready_cycles and code;
- on a short stimulus that chopped.sp gives the transistors as well: cal high until 15 us with the
  logic pins driven from sources at code 100000 and trimh following cal, +2 mV until the flip at
  60 us, -2 mV after it, and one chopping period measured on each side with the period before it
  discarded. gain_error_pct compares the two gains.

The loop settles with a time constant near 1 us and the circuit is periodic after that, so one
measured period on each side gives the same gain as ten. Any failed simulation, missing figure or
unreadable record makes the bench exit with status 1. On the sweep in ota.sp the code returns to
mid-scale once, and the bench fails if the offset there differs by more than 2 uV from the first
reading.

Results of `signoff sim` with the model bench (build/model/run_CORNER), with the drawn core
extracted and the other blocks on their schematics:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain_error_pct | -0.020 | 0.000 | -0.030 |
| model gain_vv, chip stimulus | 15.912 | 15.921 | 15.912 |
| model gain, shared stimulus (V/V) | 15.912 | 15.921 | 15.912 |
| transistor gain, shared stimulus (V/V) | 15.915 | 15.921 | 15.917 |
| model offset_uv | 0.05 | 0.02 | 0.12 |
| model ripple_mvpp | 10.2 | 9.1 | 9.9 |
| model code, ready_cycles | 31, 106 | 31, 106 | 31, 106 |
| CPU of the bench (s) | 59 | 84 | 49 |

The chopper edges matter. With T_DEAD at zero and R_CH1 and R_CH2 at 1 Ohm, the model's gain on
the shared stimulus at tt is 15.960 V/V, 0.28 % above the transistors', against -0.02 % with the
measured edges.

## Long records

`make ripple` writes doc/model_ripple.md and doc/model_ripple.png: the model with its tt defaults
and an untrimmed offset of 1 mV is calibrated and then held at 0, +2 and -2 mV for 50 chopping
periods, and the spectrum of outp - outn is taken over whole periods. The 50 kHz line comes from
the square wave that the residual offset leaves, 2/beta (about 34) times the residual peak to
peak. The even harmonics appear only with an input, because the spikes at the chopping edges
follow the signal. The square wave decays slowly with the high-pass corner of the pseudo-resistors, so its
line in the table is somewhat below 4/pi times the residual over beta.

`make calibration200` runs the model bench at the three corners and then calibrates the model
over seeds 1 to 200 with each corner's parameters, into doc/model_calibration.md and
doc/model_calibration.png. Each seed draws the untrimmed offset, the trim units, the unit-current
scale, the second stage's offset and the latch offset, with the sigmas that the table gives; the
sigmas other than the untrimmed offset's are estimates from the kit's A_VT, not measured. In the
committed record every seed ends within 0.5 mV at every corner, the worst at 0.26 mV.

## Limits of the model

The common mode, noise, the first stage's slew limit, the release order of the ties, the input
short and Cfb when cal falls (all three are released together), the charge injection of the
switches and the second stage's offset outside the balance are not modelled. The model also runs in
Verilator 5 (`verilator --binary --timing`), where it lints clean with -Wall and gives the same
chip-stimulus figures as Icarus in a tenth of the time; the bench uses Icarus only.
