# Chip model

rtl/vouchop_model.sv is a real-number model of the whole amplifier. We use it to simulate the
calibration logic in Icarus and to run records too long for the transistors (ripple spectra,
calibration and the ripple-reduction loop over many seeds). It integrates the differential mode of
the circuit at a fixed step of 1 ns. The common mode is held at vocm and is not modelled.

## Equations

The chopper sign c is +1 in the phs half, -1 in the phx half and 0 for T_DEAD after every clk_chop
edge, when all choppers are open. Outside calibration, with G1 = 1/(R_SOURCE + R_CH1), G2 = 1/R_CH2
and G_PSEUDO = 2 pi F_HP C_FB (G1 and G2 are zero while c is 0):

    C_IN d(vc - vg)/dt  = G1 (c (inp - inn) - vc)
    C_FB d(vf - vg)/dt  = G2 (-c vout - vf) - G_PSEUDO (vf - vg)
    C_P  dvg/dt         = G1 (c (inp - inn) - vc) + G2 (-c vout - vf)
    dy/dt               = 2 pi F_U c (vg + vos - trim - correction) - (2 pi F_U / A0) y
    vout                = y through a pole at F_P2, plus c i2 dt / C_LOAD from CH2's charge

Here vc is the CH1 side of Cin, vf the CH2 side of Cfb, vg the OTA input and vout = outp - outn.
C_IN = CIN_CFB C_FB, and C_P = C_FB/BETA - C_IN - C_FB. y and vout are clipped at SWING.

The ripple-reduction loop adds:

    v_sense      = vout - vout(last end of a dead time)      (0 while held or c = 0)
    C_INT dV/dt  = c G_M3 (v_sense + VOS3) - G_LEAK V        (|V| <= INT_SWING, V = 0 while held)
    V_hold       = V in the strobe, the dead time before each phs rise
    correction   = I_FULL4 tanh(G_M4 (V_hold + VOS4) / I_FULL4) / G_M1

Its time constant and DC gain are

    tau    = C_INT / (2 G_M3 G_M4 / (BETA G_M1) + G_LEAK)
    A_loop = 2 G_M3 G_M4 / (BETA G_M1 G_LEAK)

The factor 2 holds because a residual r leaves a square wave of 2r/BETA peak to peak, which Gm3
sees in full in both halves.

## How it works

The three network nodes are solved by a backward-Euler step, because the switch time constants are
only a few steps long. The charge that CH2 draws at each chopping edge comes out of the 2 pF load,
which gives the spikes at the edges.

While cal is high the choppers stay straight, the OTA inputs are tied to vocm, Cfb is parted to vocm
and the two Cin plates sit at the same input, so the integrator sees the first-stage offset alone at
full open-loop gain. The trim DAC takes its weights off that offset, and trimh takes off the half
unit. While bal is high the outputs are shorted, and at its release the output starts from
BALANCE_RESIDUE - VOS2. The latch sets cmp on the rising edge of strobe to the sign of
outp - outn + LATCH_OFFSET and holds it.

The sign is the circuit's. A higher code lowers outp - outn, and cmp is 1 while outp is above outn,
so the search keeps a bit while the offset is still positive. For example, with the tt defaults an
untrimmed offset of +1.5 mV ends near code 36 and one of -1.5 mV near code 27.

## Ripple-reduction loop

The loop follows the cell. The sense ties close in both dead times and while the loop is held, so
Gm3 sees the change of the outputs since the last chopping edge. A square wave reads the same sign
in both halves after CH4, while a ramp reads the same in both halves before CH4 and cancels. CH4
runs on the overlapping CH3 phases and shorts its outputs in the dead times, so Cint stands still
while the strobe (clk_chop high, both phases low) copies it onto the hold.

While cal is high or rrl is low, Cint sits at its null and the hold follows it. Gm4 stays biased,
so its offset VOS4 leaves a steady correction, which the search trims out with the rest. The release
counter is the cell's three latches: a strobe sets the first, the end of that strobe sets the
second, and the next strobe releases Cint. The loop therefore starts from its null one to two
periods after cal falls or rrl rises, and the hold first takes a running Cint one period after
that. A rise of cal or a fall of rrl resets the counter and nulls Cint at once. With VOS4 at zero
(its default) and rrl low, the correction is exactly zero and the outputs are bit for bit those of
the model without Gm4, which tests/test_model.py checks.

The currents are in the cell's frame. G_M3 is the current into d1 less that into d2, halved, per
volt of change of outp - outn, and G_M4 is the current that f2 sinks less that of f1 per volt across
the hold. Both are negative in the cell, and the loop is negative because their product is positive.
C_INT is Cint and the hold capacitor together, since the two share their charge at every sample.
G_LEAK is the net conductance across Cint over a period: the leak through the regulated cascodes
less the negative conductance of the sample switches' channel charge.

The loop is not quite first order. The hold moves once a period, and the phs half reads its step
from the level of the last phx half. In a run of the model at its defaults (short stimulus, 0.3 mV
of residual, rrl rising at 105 us), the first sample takes 0.39 of the final correction, each later
period leaves about 0.54 of what remains, and the correction is within 1 % after seven samples
without overshoot. tests/test_model.py predicts each period's step of the hold from the model's own
outputs through Gm3, CH4, Cint and its leak, and the model must agree within 2 %.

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
below at each corner and passes them to Icarus with -P. The figures are from the runs of the results
table further down.

| Parameter | tt | ss_cold | ff_hot | Taken from |
|---|---|---|---|---|
| A0 (dB) | 83.82 | 85.22 | 82.98 | follower at mid-scale, 10 Hz (ota.sp) |
| F_U (MHz) | 2.931 | 3.169 | 2.853 | open-loop slopes at codes 32 and 36 in the calibration configuration (slope.sp) |
| F_P2 (MHz) | 12.96 | 15.36 | 11.18 | output conductance at 1 MHz against 2 pF (ota.sp) |
| CIN_CFB | 16.004 | 16.003 | 16.013 | held gain at 10 kHz times abs(1 + 1/T) (loop.sp) |
| BETA | 0.05866 | 0.05868 | 0.05861 | loop.sp at 10 kHz |
| C_FB (fF) | 487.6 | 535.3 | 439.2 | charge into the held OTA inputs at a CH2 edge (edges.sp) |
| F_HP (Hz) | 25.8 | 10.1 | 69.0 | closed-loop high-pass corner (loop.sp) |
| R_CH1 (kOhm) | 10.20 | 10.12 | 10.82 | settling delay of Cin after a CH1 edge, less T_DEAD and the source (edges.sp) |
| R_CH2 (kOhm) | 198.2 | 216.5 | 184.5 | settling delay of Cfb after a CH2 edge, less T_DEAD (edges.sp) |
| T_DEAD (ns) | 9.55 | 11.77 | 8.06 | clk_chop edge to the next phase (edges.sp) |
| TRIM_STEP (mV) | 0.3471 | 0.3435 | 0.3433 | follower offsets at codes 32, 33, 34, 36, 40, 48 (ota.sp) |
| MSB step error (mV) | 0.0025 | 0.0081 | -0.0001 | codes 31 and 32, carried in TRIM_ERROR5 (ota.sp) |
| TRIM_HALF (mV) | 0.1601 | 0.1586 | 0.1592 | code 32 with trimh high and low (ota.sp) |
| G_M1 (uA/V) | 257.5 | 304.0 | 229.5 | difference current of trim[4] (unit.sp) over its weight from ota.sp |
| G_M3 (uA/V) | -0.318 | -0.394 | -0.207 | the hold's steps over the two square waves (rrl.sp) |
| C_INT (pF) | 3.238 | 3.579 | 2.918 | the hold's step for 8 nA over one period (rrl.sp) |
| G_LEAK (nS) | 0.036 | 0.042 | 0.074 | the hold's decay over three periods without drive (rrl.sp) |
| G_M4 (uA/V) | -1.663 | -1.795 | -1.564 | fold currents against the hold over the +-2 nA periods, through the tanh (rrl.sp) |
| I_FULL4 (nA) | 382 | 468 | 322 | fold currents at either end of Cint's swing, through the tanh (rrl.sp) |

The bench also prints what follows from them:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| loop_tau_us | 46.2 | 45.2 | 60.5 |
| loop_dc_gain | 1945 | 1875 | 652 |
| correction_range_mv (I_FULL4/G_M1) | 1.48 | 1.54 | 1.40 |

TRIM_ERROR0 to TRIM_ERROR5 hold each bit's weight less its share of TRIM_STEP, so the measured codes
are reproduced exactly. The offset at mid-scale with the half unit on its calibration side
(vos_mid_mv, -0.095 mV at tt) is the vos of the typical part. R_SOURCE (1 kOhm) and C_LOAD (2 pF)
are the benches' own. VOS2, BALANCE_RESIDUE, LATCH_OFFSET, VOS3 and VOS4 default to zero, since a
part without mismatch has none, and the 200-seed records draw them. SWING (0.8 V) and INT_SWING
(0.5 V) are not measured. In rrl.sp Cint stopped near +0.73 V and -0.26 V at tt (-0.34 V at ff_hot),
but the loop uses a few tens of millivolts in normal operation. VOCM is 0.6 V.

## Model bench

scripts/model/model_bench.py is a command bench that signoff runs once per corner. It fills in the decks
of benches/model/ with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the project root, runs them in
$SIGNOFF_DIR, takes the parameters above from them, and runs the model twice in Icarus:

- on the chip bench's stimulus with rtl/vouchop_cal.sv in the loop, measured by scripts/measure/measure.py
  chip, which gives the model's own gain_vv, offset_uv, ripple_mvpp, ready_cycles and code;
- on a short stimulus that chopped.sp gives the transistors as well: cal high until 15 us at code
  100000 with trimh following cal, +2 mV until the flip at 60 us and -2 mV after it, one chopping
  period measured on each side with the period before it discarded. gain_error_pct compares the two
  gains, and model_agreement holds it within 0.5 %.

rrl is high in both runs and in chopped.sp, as on the chip, and low in ota.sp, loop.sp and slope.sp.
On the short stimulus the loop is released at 40 us, so the hold first moves at 60 us and the
second window lies within the loop's settling, in the model and in the transistors alike.

rrl.sp holds vouchop_rrl with CH4 on ch3s and ch3x as in vouchop_amp, the bias block, the outputs
driven through 1 kOhm into 2 pF, and the fold nodes held at 0.84 V. clk_chop leads each phase's fall
by 8 ns, as vouchop_phases makes it. One transient releases the loop at 40 us and then gives it:

- a period of a +-2 mV square wave at the outputs, a period that starts without a step, and a period
  of the opposite square wave;
- a period of nothing, a period each of +2 nA and -2 nA into d1 and out of d2, then a period of
  8 nA and three periods of nothing for the leak;
- +80 nA for three periods and -80 nA for four, which take Cint to either end of its swing.

The square wave steps 50 ns after each phase edge, because the ties are closed through the dead
time and would take up a step there. With ties at both edges the period that starts without a step
reads minus half of a full period's step (it read -0.50 at all three corners), and ties once a
period would read minus one, so the bench fails outside -0.35 to -0.65. The hold's difference and
the fold currents are read in the settled part of each period, and the hold's plates are the only
nodes that the bench reads inside the cell. unit.sp holds two trim DACs at codes 32 and 48 for the
unit current. Any failed simulation, missing figure or unreadable record makes the bench exit with
status 1.

Results of `signoff sim signoff/vouchop.toml model --corner CORNER --samples 0 -j 1` (drawn core
extracted, the other blocks on their schematics):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain_error_pct | -0.076 | -0.100 | 0.274 |
| model gain, short stimulus (V/V) | 15.932 | 15.973 | 15.919 |
| transistor gain, short stimulus (V/V) | 15.945 | 15.989 | 15.876 |
| model gain_vv, chip stimulus | 16.014 | 16.052 | 15.985 |
| model offset_uv | -0.20 | -0.21 | -0.12 |
| model ripple_mvpp | 13.4 | 13.4 | 11.0 |
| model code, ready_cycles | 31, 106 | 31, 106 | 31, 106 |
| CPU of the bench (s) | 89 | 102 | 75 |

Of that CPU, chopped.sp takes 28 to 31 s and rrl.sp 15 s. At tt with temp=-40 and temp=85,
gain_error_pct is -0.089 % and 0.005 %.

## Long records

`make ripple` writes doc/model_ripple.md and doc/model_ripple.png: the model with its tt defaults,
rrl low and an untrimmed offset of 1 mV is calibrated and then held at 0, +2 and -2 mV for 50
chopping periods, and the spectrum of outp - outn is taken over whole periods. The 50 kHz line comes
from the square wave that the residual offset leaves, 2/BETA (about 34) times the residual peak to
peak.

`make calibration200` calibrates the model over seeds 1 to 200 with each corner's parameters, into
doc/model_calibration.md and doc/model_calibration.png. Each seed draws the untrimmed offset, the
trim units, the unit-current scale, the second stage's offset and the latch offset. The sigmas other
than the untrimmed offset's are estimates from the kit's A_VT, not measured.

`make rrl200` runs each of seeds 1 to 200, drawn as in the calibration record and with the offsets
of Gm3 and Gm4 besides, once with rrl high and once with rrl low, at zero input and a 10 ns step,
into doc/model_rrl.md and doc/model_rrl.png. The yield is counted against 0.3 mVpp from 15 periods
after the loop's release. `make rrl_drift` gives each part of doc/drift.md its offset at -40 C,
27 C and 85 C with the loop running, into doc/model_rrl_drift.md.

The committed records were made by scripts/model/model_rrl.py and scripts/model/model_rrl_drift.py, with the
arguments of the two make targets, from the model bench runs of the results table and from two more
at tt with temp=-40 and temp=85. They took 10.9 and 0.4 minutes of CPU. With the loop on, every one
of the 200 seeds settles within 0.3 mVpp at every corner (worst 0.005, 0.005 and 0.030 mVpp at tt,
ss_cold and ff_hot), against 11, 8 and 10 seeds with the loop off. Every part of the drift record
settles within 0.3 mVpp at -40 C, 27 C and 85 C (worst 0.010 mVpp, seed 4 at 85 C).

These yields are the model's. The transistors leave more: the loop bench's square wave 15 periods
after the release and the chip bench's seeds are listed in signoff/pending, and the model carries
neither the release transient nor the mismatch of Gm3's loads behind CH4.

## Limits of the model

The common mode, noise, the first stage's slew limit, the release order of the ties, the input
short and Cfb when cal falls (all three are released together), the charge injection of the
switches and the second stage's offset outside the balance are not modelled. Of the loop, the load
of Cs on the outputs, the sense ties' charge, the hold's pedestal and droop, the mismatch of Gm3's
chopped loads and the asymmetric swing of Cint are not modelled. The model also runs in Verilator 5
(`verilator --binary --timing`), where it lints clean with -Wall; the bench uses Icarus only.
