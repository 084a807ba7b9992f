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

## Ripple-reduction loop

The loop is modelled as the cell draws it. Gm3 sees outp - outn through Cs, and the sense ties
reset its input in the dead time before each phs rise, so in each period it sees the change of the
outputs since the end of the last phx half. Its current, with its own offset VOS3, goes through CH4,
which follows the main phases and is open in their dead time, onto Cint. Cint leaks through
G_LEAK. At every phs rise the hold takes V_int, and Gm4 turns the held value into a current of
I_FULL4 tanh(G_M4 V_hold / I_FULL4), which enters the first stage beside the trim as
correction = I / G_M1. While cal is high or rrl is low, V_int and the hold sit at zero and Gm3's
input is tied. The loop is released on the RELEASE_EDGES-th phs rise (two) after both have cleared,
as the cell's two flip-flops do, so a fall of rrl resets it at once and a rise starts it from its
null one to two periods later. With rrl low the correction is exactly zero and every output is the
same, bit for bit, as that of the model without the loop.

The currents are in the cell's frame: G_M3 is the current into d1 less that into d2, halved, per
volt of a square wave at the outputs, and G_M4 is the current that f2 sinks less that of f1 per volt
across the hold. Both come out negative in the cell, and the loop is negative because their product
is positive. The hold shares its charge with Cint at every sample, so C_INT is the capacitance that
the sampled V_int sees, Cint and the hold capacitor together.

| Parameter | tt | ss_cold | ff_hot | Taken from |
|---|---|---|---|---|
| G_M1 (mS) | 0.2575 | 0.3041 | 0.2295 | difference current of trim[4] (unit.sp) over its weight from ota.sp |
| G_M3 (uA/V) | -0.678 | -0.615 | -0.292 | the hold's steps over a period of +2 mV and one of -2 mV at the outputs (rrl.sp) |
| C_INT (pF) | 3.771 | 4.126 | 3.421 | the hold's step for 8 nA into d1 and out of d2 over one period (rrl.sp) |
| G_LEAK (nS) | 1.10 | 0.73 | 1.46 | the hold's decay over a period without drive (rrl.sp) |
| G_M4 (uA/V) | -2.058 | -2.255 | -1.909 | fold currents against the hold over periods of +-2 nA (rrl.sp) |
| I_FULL4 (nA) | 346 | 369 | 313 | fold currents after +-60 nA for three and four periods (rrl.sp) |

The bench also prints the correction range I_FULL4/G_M1 (1.34, 1.21 and 1.36 mV), the loop's time constant
C_INT/(G_M3 G_M4/(BETA G_M1) + G_LEAK) (40, 53 and 80 us) and its DC gain G_M3 G_M4/(BETA G_M1 G_LEAK)
(84, 106 and 28). The figures come from the draft of the loop cell at the time of the runs. VOS3 defaults
to zero, and the 200-seed record draws it. INT_SWING (0.5 V) limits |V_int|; the bench does not
measure it.

The model's time constant is longer than that formula. The outputs take about a microsecond to
turn over after each chopping edge, and Gm3 sees that turn within its period, so the loop takes off
about 0.8 of the residual per T/tau that an ideal square wave would give. tests/test_model.py
checks the loop step by step: from the model's own outputs it predicts each period's step of the
held voltage through Gm3, CH4, Cint and its leak, and the model must agree within 2 %.

## Ports

| Port | Direction | Unit | Function |
|---|---|---|---|
| inp, inn | in | V | input, taken as the source voltages behind R_SOURCE |
| vos | in | V | first-stage offset of the part at code 100000 with the half unit on its calibration side |
| clk_chop | in | | chopping clock |
| cal, bal, strobe, trim[5:0], trimh | in | | from vouchop_cal |
| rrl | in | | ripple-reduction loop runs while high; low, floating or unknown holds it |
| outp, outn | out | V | outputs at vocm |
| cmp | out | | latch result, 0 until the first strobe |
| correction | out | V | Gm4's current referred to the input, for the benches (no pin of the chip) |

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

rrl is high in both runs and in chopped.sp, as on the chip, and low in ota.sp, loop.sp and slope.sp.
The loop's values come from two more decks. rrl.sp holds vouchop_rrl with CH4 as wired in
vouchop_amp, the bias block, ideal outputs and the fold nodes held at 0.84 V. One transient
releases the loop at 40 us and then gives it a period each of a +2 mV and a -2 mV square wave at the
outputs, of +2 nA and -2 nA into d1 and out of d2 (the cascodes behind d1 and d2 pass that on to
Cint), a period of 8 nA, two periods of nothing, and +-60 nA to saturate Gm4. The hold's difference
and the fold currents are read in the settled part of each period, and the hold's plates are the
only nodes that the bench reads inside the cell. unit.sp holds two trim DACs at codes 32 and 48 for
the unit current.

The loop settles with a time constant near 1 us and the circuit is periodic after that, so one
measured period on each side gives the same gain as ten. Any failed simulation, missing figure or
unreadable record makes the bench exit with status 1. On the sweep in ota.sp the code returns to
mid-scale once, and the bench fails if the offset there differs by more than 2 uV from the first
reading.

Results of `signoff sim` with the model bench (build/model/run_CORNER) in a scratch copy of the
tree that holds the draft loop cell in vouchop_amp and in the configuration, with the drawn core
extracted and the other blocks on their schematics:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain_error_pct | 0.024 | -0.009 | 0.678 |
| model gain_vv, chip stimulus | 15.910 | 15.920 | 15.911 |
| model gain, shared stimulus (V/V) | 15.918 | 15.922 | 15.914 |
| transistor gain, shared stimulus (V/V) | 15.914 | 15.924 | 15.807 |
| model offset_uv | -0.23 | -0.22 | -0.21 |
| model ripple_mvpp | 10.2 | 9.1 | 9.9 |
| model code, ready_cycles | 31, 106 | 31, 106 | 31, 106 |
| CPU of the bench (s) | 115 | 121 | 95 |

Of that CPU, rrl.sp takes 18 to 20 s and unit.sp under 1 s, and chopped.sp, which now holds the
loop, 42 to 46 s. model_agreement fails at ff_hot: the transistors' gain with the loop running is
0.7 % below the model's and below their own 15.917 V/V without the cell, which the model does not
follow (see the failure note "Loop gain error at ff_hot"). The same happens at tt and 85 C (15.829
V/V, 0.42 %), while at -40 C the two agree within 0.15 %.

The chopper edges matter. With T_DEAD at zero and R_CH1 and R_CH2 at 1 Ohm, the model's gain on
the shared stimulus at tt is 15.960 V/V, 0.28 % above the transistors', against -0.02 % with the
measured edges.

## Long records

`make ripple` writes doc/model_ripple.md and doc/model_ripple.png: the model with its tt defaults,
rrl low and an untrimmed offset of 1 mV is calibrated and then held at 0, +2 and -2 mV for 50 chopping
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

`make rrl200` runs the model bench at the three corners and then runs each of seeds 1 to 200,
drawn as in the calibration record and with Gm3's offset besides, once with rrl high and once with
rrl low, at zero input and a 10 ns step, into doc/model_rrl.md and doc/model_rrl.png. The square wave
of each chopping period after ready is read from the settled halves of the period, and the yield is
counted against 0.3 mVpp from 15 periods after the loop's release. `make rrl_drift` runs the model
bench at tt and at -40 C and 85 C, and gives each part of doc/drift.md its offset at that
temperature with the loop running, into doc/model_rrl_drift.md.

Both records need vouchop_rrl in the signoff configuration and in vouchop_amp. The committed ones
were made by the two scripts from the model bench runs of the results table above and from two more
at tt with temp=-40 and temp=85, all in the scratch copy of the tree with the draft loop cell, so
they show that draft. The two records took about 9 and 0.3 minutes of CPU.

With the loop on, 200, 200 and 155 of 200 seeds settle within 0.3 mVpp at tt, ss_cold and ff_hot
(worst 0.12, 0.14 and 0.60 mVpp), against 12, 13 and 13 with the loop off. At tt and ss_cold the
median falls to about 0.04 mVpp, near the floor of 1/(1 + DC gain) that the leak leaves. At ff_hot
the loop is slower (80 us against the 57 us that the architecture allows), so many parts are still
settling 15 periods after the release, and the budget is missed there. Every part of the drift
record settles within 0.3 mVpp at -40 C, 27 C and 85 C (worst 0.13 mVpp, seed 4 at 85 C), with its
correction inside Gm4's range.

## Limits of the model

The common mode, noise, the first stage's slew limit, the release order of the ties, the input
short and Cfb when cal falls (all three are released together), the charge injection of the
switches and the second stage's offset outside the balance are not modelled. Of the loop, Gm4's
own offset (trimmed out with the rest while cal is high, but gone when rrl is low), the load of Cs
on the outputs, the sense ties' charge and any difference between the spikes at the two chopping
edges are not modelled. The model also runs in
Verilator 5 (`verilator --binary --timing`), where it lints clean with -Wall and gives the same
chip-stimulus figures as Icarus in a tenth of the time; the bench uses Icarus only.
