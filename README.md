# vouchop

vouchop is a capacitively coupled chopper instrumentation amplifier with a gain of 16, made to sit
between a bridge sensor and a microcontroller's ADC. It is built on IHP SG13G2 low-voltage devices
at 1.2 V (1.14 to 1.26 V, -40 to 85 C) and takes differential inputs up to +-12 mV. At start-up a
successive-approximation search trims the first stage's offset through a 6-bit current DAC whose
unit current follows the input pair's g_m, so that the chopper leaves little ripple for the ADC to
see. After calibration a continuous ripple-reduction loop (the rrl mode) senses the 50 kHz square
wave that the residual offset leaves at the outputs and steers a correction current into the
first stage's fold nodes, so that a 12-bit ADC sees less than a code of it. Every analog block is
hand-written SPICE on the kit's devices; the first stage, the chopper and the trim DAC are drawn
by one KLayout script. The calibration logic is synthesisable
SystemVerilog, co-simulated in ngspice through d_cosim and Verilator, checked by its own
testbench in Icarus and taken through the OpenROAD flow on sg13g2_stdcell. A real-number
SystemVerilog model of the whole amplifier (rtl/vouchop_model.sv, described in
[doc/model.md](doc/model.md)) takes its parameters from block simulations at each corner and
carries the records that are too long for the transistors.

## Block diagram

```
         CH1          Cin (16 units)                  OTA                          CH2        Cfb (1 unit)
inp --o-[chop]--+--||--+-- gp --[stage 1]--o1--[CH3]--g1--[stage 2]--outp--[chop]--+--||-- to gn
inn --o-[chop]--+--||--+-- gn --[ +trim  ]--o2--[CH3]--g2--[ Miller ]--outn--[chop]--+--||-- to gp
   1 kOhm       inp on both    |       ^  ^                   |    ^                  pseudo-R across
                plates in cal  tie to  |  trim[5:0]         bal   CMFB                each Cfb,
                               vocm    |                          latch --> cmp      80k + 80k
                                       |                                    |        around CH2
                                       +--[Gm4]--hold--Cint--[CH4]--[Gm3]--||-- outp, outn
                                            ripple-reduction loop (rrl)      Cs
```

CH1 modulates the input ahead of the input capacitors, CH3 demodulates between the two OTA stages
and CH2 modulates the output again before the feedback capacitors. CH1 is one switch quad and
each Cfb has 160 kOhm of rppd in series, half on each side of CH2, so that at every chopping edge
the charges through Cin and Cfb reach the OTA inputs with the same time constant and cancel. CH3
runs on phases of its own that overlap through the dead time, so o1 and o2 never float. Both stages invert, so each Cfb
crosses to the opposite OTA input. During calibration the OTA inputs are tied to vocm, Cfb is
parted from CH2, CH1 holds both input plates at inp, and the latch reads the sign of the output at
full open-loop gain.

The ripple-reduction loop (cells/vouchop_rrl.spice) senses the outputs through two 0.25 pF
capacitors into a small PMOS transconductor Gm3, whose inputs are tied to a level of their own in
both dead times, so that in each half period Gm3 sees only how far the outputs have moved since
the last edge. A square wave then reads in full in both halves, while a ramp reads the same in
both and cancels. CH4, a fifth instance of the chopper cell on the overlapping CH3 phases,
demodulates Gm3's current into a 3 pF integrating capacitor behind regulated cascodes, and Gm3's
PMOS loads are chopped in step with it, so that no current of Gm3 reaches Cint unchopped. A hold
capacitor samples Cint in the dead time before each phs rise, and Gm4, whose tail is eight trim
units on the g_m-following trim reference, steers the correction into the fold nodes beside the
trim DAC. The boost amplifiers of the cascodes are chopped with CH4 as well, since their
mismatch also reached Cint as a steady current. While cal is high or rrl is low the integrator is held at its null, and
after cal falls three latches release it in the dead time before a phs rise one to two periods
later, so the search never sees the loop.

The trim DAC steers 63 unit currents and a half unit between the two fold nodes of stage 1. Its
unit current comes from the bias block, as the difference of the drain currents of a quarter-size
replica of the input pair with 40 mV between its gates, so the step, 2 I_unit/g_m1, stays near
0.35 mV from ss_cold to ff_hot.

## Results

Every figure below comes from one whole CI run (`.ci/run` on a clean clone of commit 4e1add7,
2026-12-26), in its `signoff run signoff/vouchop.toml` at tt (1.2 V, 27 C), ss_cold (1.14 V,
-40 C, worst-case passives) and ff_hot (1.26 V, 85 C, best-case passives). In that run the first
stage, the chopper and the trim DAC are simulated from their extracted layouts (devices and wire
capacitance); the other blocks (bias, phases, feedback network, second stage, CMFB, latch, the
ripple-reduction loop and the supply check) from their schematics with estimated wire loads, so
signoff prints "met on the schematic" for every row that holds one of them. "Worst" is the value
nearest its limit. The chip benches run with rrl high, the product's main mode. The verdict of
that run is SIGNOFF OPEN for vouchop, because the rows and faults listed in `signoff/pending`
still fail, and SIGNOFF PASS for the drawn core.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| OTA DC open-loop gain, choppers held | at least 66 dB | 82.98 dB | ff_hot | met |
| Loop phase margin, choppers held | at least 55 deg | 93.1 deg | ff_hot | met |
| High-pass corner | at most 100 Hz | 69.0 Hz | ff_hot | met |
| Common-mode overshoot, 50 mV step on vocm | at most 25 % | 17.7 % | ss_cold | met |
| Gain at typical, choppers clocked (main function) | 15.68 to 16.32 V/V | 16.013 V/V | tt | met |
| Gain, choppers clocked | 15.68 to 16.32 V/V | 16.051 V/V | ss_cold | met |
| Output common mode after a supply ramp | 580 to 620 mV | 609.1 mV | ff_hot | met |
| Supply current | at most 200 uA | 147.0 uA | tt | met |
| Offset after trim, 10 seeds at each corner | within 0.5 mV | +0.228 mV | tt seed 4 | met |
| Calibration cycles to ready, 10 seeds at each corner | at most 120 | 106 | every seed | met |
| Trim step referred to the input, largest of the 63 | at most 0.4 mV | 0.357 mV | ss_cold | met |
| Model's chopped gain against the transistors', loop running | within 0.5 % | +0.274 % | ff_hot | met |
| Failed checks of the logic's testbench | none | 0 | tt | met |
| Unknown logic outputs after reset, Icarus | none | 0 | tt | met |
| Routing violations, OpenROAD on sg13g2_stdcell | none | 0 | tt | met |
| Setup slack, slow and fast corners, 5 % derate | at least 0 ns | 499.50 ns | slow | met |
| Hold slack, slow and fast corners, 5 % derate | at least 0 ns | 0.141 ns | fast | met |
| Noise at 50 kHz, .noise estimate, loop at its null (stretch) | at most 45 nV/rtHz | 42.4 nV/rtHz | ff_hot | met (37.6 at tt, 32.1 at ss_cold) |
| Residual clocked offset, 10 seeds (stretch) | within 20 uV | -17.6 uV | tt seed 2 | met |

The project's own rows, in the same run:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Loop's square wave 15 periods after release, +-0.3 mV residual | at most 0.3 mVpp | 0.115 mVpp | ff_hot | met (0.028 at tt, 0.022 at ss_cold) |
| Loop's time constant, after the release and after the change | 32 to 57 us | 53.8 us | ff_hot | met (38.6 and 43.5 at tt, 36.5 and 41.3 at ss_cold) |
| Loop's DC gain | at least 300 | 1154 | tt | met (2017 at ss_cold, 1197 at ff_hot) |
| Loop's correction range referred to the input | at least 1 mV | 1.215 mV | ss_cold | met |
| Loop's square wave over a 7.5 mV/ms input ramp | at most 0.3 mVpp | 0.163 mVpp | ff_hot | met (0.101 at tt and ss_cold) |
| Square wave 15 periods after the +-12 mV steps on a rise and a fall | at most 0.3 mVpp | 0.024 mVpp | ff_hot | met (0.012 at tt, 0.009 at ss_cold) |
| Square wave, loop running, chip bench's 10 seeds at tt | at most 0.3 mVpp | 0.477 mVpp | seed 5 | missed on 10 of 10 (0.345 to 0.477), pending |
| Edge ripple at +-2 mV, loop running | at most 1 mVpp | 3.48 mVpp | ff_hot | missed (2.17 at tt, 1.79 at ss_cold), pending |
| Settling after each edge to 0.3 mV at +-2 mV | at most 1 us | 2.09 us | ff_hot | missed (1.97 at tt, 2.06 at ss_cold), pending |
| Settling after each edge at +-12 mV (stretch) | at most 3 us | 8.58 us | ff_hot | missed (7.62 at tt, 5.18 at ss_cold) |
| Gain with rrl low | 15.68 to 16.32 V/V | 16.016 V/V | tt | met |
| Gain with +12 mV and -12 mV at the input (input range) | 15.68 to 16.32 V/V | 16.055 V/V | ss_cold | met |
| Offset after trim with a second-stage device shifted 10 mV | within 0.5 mV | -0.240 mV | ss_cold | met |
| Output difference at the end of a balance, same shifted device | at most 25 mV | 12.6 mV | ss_cold | met |
| Square wave with +2 mV held through calibration, less that at zero input | within 2 mVpp | -0.96 mVpp | tt | met |
| The model's gain, choppers clocked, chip bench stimulus | 15.68 to 16.32 V/V | 16.052 V/V | ss_cold | met, model |
| Servo reading of a +2 mV shift | 1.9 to 2.1 mV | 2.001 mV | ff_hot | met |
| Servo reading of a -2 mV shift | -2.1 to -1.9 mV | -2.000 mV | ff_hot | met |
| Gain after a 20 us supply ramp with en high and a 100 us disable | 15.68 to 16.32 V/V | 16.048 V/V | ss_cold | met |
| One chopper switch passing 0.5 V | at most 300 kOhm | 19.3 kOhm | ss_cold | met, extracted |
| Non-overlap of the chopper phases | at least 2 ns | 7.3 ns | ff_hot | met |
| CH3 overlap through the dead time | at least 2 ns | 7.4 ns | ff_hot | met |
| Release order when cal falls | ties, short, then Cfb | in order | every corner | met |
| Wrong or late latch decisions at 5 mV | none | 0 | every corner | met |
| pok with 5 uA drawn out of ib, 1.14 and 1.26 V, -40 and 85 C, each corner and 10 seeds at tt | at least 90 % of the supply | 100 % | every run | met |
| ib at which pok rises, the same runs | at most 4 uA | 3.41 uA | ff, 1.26 V, -40 C | met (3.19 on the seeds, tt, 1.26 V, -40 C) |
| pok with the ib pin open, 1.14 and 1.26 V, -40 and 85 C, each corner | at most 10 % of the supply | 0.0005 % | ff, 1.14 V, 85 C | met |
| Calibration cycles to ready, fast devices at 1.26 V and -40 C | at most 120 | 106 | ff, 1.26 V, -40 C | met |
| Supply check: rising threshold, falling threshold, hysteresis, current, start-up | see `signoff/pending` | | ss_cold | the cell's bench stops at ss_cold, pending |

Output ripple in the same run, the chip bench's last five periods at +2 mV and at -2 mV:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Square wave, loop running (rrl high) | 0.37 mVpp | 0.30 mVpp | 0.67 mVpp |
| Square wave, loop held (rrl low, tt only) | 3.11 mVpp | | |
| Edge ripple, loop running | 2.17 mVpp | 1.79 mVpp | 3.48 mVpp |
| Edge ripple, loop held (rrl low, tt only) | 3.85 mVpp | | |
| Edge ripple at +-12 mV (chip_range), loop running | 10.1 mVpp | 8.2 mVpp | 15.1 mVpp |
| Output error 8 us after each edge, +-2 mV | 0.009 mV | 0.004 mV | 0.022 mV |
| Output error 8 us after each edge, +-12 mV (chip_range) | 0.24 mV | 0.09 mV | 0.49 mV |

The loop takes the square wave of a settled part far below the ADC's 0.3 mV (0.028 mVpp at tt on
the loop bench), but the chip bench's windows hold more: the minus window's last five periods
still carry the loop's settling after the bench's own +-2 mV step at 340 us, which kicks its
square wave to about 10 mVpp, and that is what the ten seeds read too. Before the boost
amplifiers of the loop's cascodes were chopped, seed 4 held 0.45 mVpp at the end of the plus
window as well ([doc/failures/rrl_seed_floor.md](doc/failures/rrl_seed_floor.md)). The edge
ripple is an overshoot of about 0.55 mV per 2 mV of input near 0.4 us after each edge plus, in
the minus window, the same settling. An ADC that samples at a fixed delay after each edge sees
far less (the last two rows, and [doc/sampling_window.md](doc/sampling_window.md)). Before the
edge work the whole ripple at +-2 mV was 16.0 mVpp at tt
([doc/failures/edge_spikes.md](doc/failures/edge_spikes.md)).

The drawn core, in the same CI run's `signoff run signoff/vouchop_core.toml` (SIGNOFF PASS, with
the planted layout fault `tests/faults/layout_pair_swap.patch` caught by LVS):

| Cell | Area | DRC | LVS | Locked row on its extraction, every corner |
|---|---|---|---|---|
| vouchop_stage1 | 4654.9 um2 | clean | match | OTA gain, met |
| vouchop_trimdac | 12168 um2 | clean | match | trim step, met |
| vouchop_chopper | 52.98 um2 | clean | match | loop phase margin, met |

The offset before trim spans -3.95 to +2.22 mV over the 30 seeds (sigma 2.3 mV at each
corner), and the trim range from mid-scale is 10.7 mV at every corner (ota_ac), more than 4
sigma. The input range is +-12 mV: chip_range holds +12 mV, then -12 mV (0.7 V on one output),
then +12 mV again, and keeps the gain within 2 % at every corner. The crossings of process
against temperature and supply are in [doc/crossings.md](doc/crossings.md), made by scripts/tables/crossings_table.py from a run of
`make crossings` on the circuit of commit 093251c (before the boost chopper). Fast devices at
-40 C miss the high-pass corner there (210.9 Hz at 1.26 V against 100 Hz), the loop bench found
no operating point with fast devices at -40 C and 1.14 V, and the loop's time constant spreads
from 23.8 us (fast, -40 C) to 59.5 us (slow, 85 C) against 32 to 57 us. Every unmet row and every part not built yet is listed, with its reason, in
`signoff/pending`, which CI prints.

Planted faults, each a patch in tests/faults that signoff applies to a copy of the project and
that must turn a passing row into a failing one: swap_cfb (the two Cfb uncrossed, fails
loop_phase_margin), reverse_trim (trim bits in reverse order, trim_step), balance_gates_only (the
balance shorts g1 to g2 alone, balance_residue), cfb_large (Cfb drawn 3 % large, which moves the
model's gain to about 15.45 V/V and fails model_gain), swap_ch4 (CH4's outputs swapped, so the
loop is positive and rrl_range reads about -1.2 mV), early_decision (the search decides a cycle
early, logic_bench), supply_hysteresis_sign (the supply check's hysteresis fed back with the wrong
sign, supply_hysteresis) and, in the core's configuration, layout_pair_swap (two fingers of the
input pair on the wrong gate, LVS). short_chopper (every chopper switch at 0.13 um) is not caught,
and supply_hysteresis_sign cannot be counted while its row fails at ss_cold without it; both stand
in signoff/pending.

The model's own records: over 200 seeds at each corner every part calibrates to within 0.5 mV
(worst 0.259 mV at ff_hot, [doc/model_calibration.md](doc/model_calibration.md)), the ripple
spectra are in [doc/model_ripple.md](doc/model_ripple.md), and the loop's square wave after ready
with the loop on and off over 200 seeds is in [doc/model_rrl.md](doc/model_rrl.md), with a part
trimmed at 27 C and moved to -40 C and 85 C in [doc/model_rrl_drift.md](doc/model_rrl_drift.md).
Those two loop records were made with the model's values from block runs of the loop cell before
its boost amplifiers were chopped, and the model carries no mismatch of the loop's own devices. A trimmed part
keeps its 27 C code within -0.274 to +0.165 mV at -40 C and 85 C over 10 seeds on the
transistors ([doc/drift.md](doc/drift.md), from before the loop).

![chip bench at tt](doc/chip_tt.png)

The plot shows the chip bench at tt from `make chip`. The outputs swing during the six trials of
the search, ready rises 106 calibration clocks after enable, and the output then steps from
+32 mV to -32 mV as the input goes from +2 mV to -2 mV.

Layouts of the drawn cells (`make layout-png`, from build/gds):

| vouchop_stage1 | vouchop_trimdac | vouchop_chopper |
|---|---|---|
| ![stage 1](doc/layout_vouchop_stage1.png) | ![trim DAC](doc/layout_vouchop_trimdac.png) | ![chopper](doc/layout_vouchop_chopper.png) |

The calibration logic as routed by `make flow` on sg13g2_stdcell, 98 cells in a 110 x 106 um core
(flow/vouchop_cal.png, drawn by flow/plot.tcl from the flow's result):

![routed calibration logic](flow/vouchop_cal.png)

## Commands

The main job, the chip bench at typical with its plot (doc/chip_tt.png, made by
`scripts/tables/plot_chip.py`):

    make chip

The tests, which `.ci/run` calls: unit tests of the measurement code, the co-simulated logic and
the Makefile, then `signoff run` on every configuration in `signoff/`:

    make test

`make help` lists the other targets. Among them, `make layout` draws the core into build/gds,
`make model`, `make logic` and `make flow` run the model bench, the logic's testbench and the
flow on their own, and the records that CI does not run are made by `make headroom` (the o1
window on the schematic), `make crossings` (doc/crossings.md), `make drift` (doc/drift.md),
`make ripple` (doc/model_ripple.md), `make calibration200` (doc/model_calibration.md), `make rrl200`
(doc/model_rrl.md) and `make rrl_drift` (doc/model_rrl_drift.md).

The whole CI run above (`.ci/run` on a clean clone of commit 4e1add7, with an empty environment
and nothing else on the machine, 8 cores) took 2220 s, about 37 minutes: 1625 s for the rows of
signoff/vouchop.toml, 400 s for its eight faults and about 160 s for signoff/vouchop_core.toml,
the rest for installing, building and the unit tests. It used 236 CPU-minutes (the user time of
the whole run), and its simulations add up to about 250 run-minutes, each run timed from its deck
to the last line of its log with eight at a time. CI is therefore over its 30 minutes on 8 cores
and over its 150 CPU-minutes, and on a 2-core machine it would need about two hours, so ci_time
stands in signoff/pending. The budget per bench, from that run:

| Bench | Simulated per run | Runs | Run-minutes |
|---|---|---|---|
| chip | 562 us | 14 (3 corners, 10 seeds at tt, rrl low at tt) | 63.0 |
| trim | 166 us | 31 (10 seeds at each corner, one with fast devices at 1.26 V and -40 C) | 52.0 |
| chip_range | 992 us | 3 | 23.7 |
| chip_ramp | 622 us | 3 | 15.4 |
| ota_ac | two DC sweeps of the code, AC | 3, and 3 for reverse_trim, 3 in the core | 22.0 |
| model | block runs and the model | 3, and 3 for cfb_large | about 15 |
| trim_vos2 | 166 us | 3, and 3 for balance_gates_only | 12.0 |
| rrl_range | 281 us | 3, and 3 for swap_ch4 | 11.8 |
| rrl | 661 us | 3 | 10.1 |
| rrl_ramp | 401 us | 3 | 7.1 |
| chip_stored | 522 us | 1 | 4.3 |
| supply | 4.4 ms of the supply check alone | 33, and 3 for supply_hysteresis_sign | 5.1 |
| loop, op, cm_step, servo, noise, phases, latch, chopper | AC, op or up to 170 us | 3 each, loop 12 | 6.4 |
| pok | a DC sweep of the bias block | 52 (12 crossings, 40 seeded runs at tt) | 0.4 |
| logic, flow | | 1 each | about 2 |

The loop cell cost 1.17 times a whole-amplifier transient without it before its boost chopper (the first 100 us of the
loop bench at tt, 22.9 s against 19.6 s, one thread), against 2 for the first loop cell. The
chip and trim benches stop clk_cal once ready is high, because its edges force short time
steps, and the chip_ramp and chip_stored windows are six periods long. Most of the time goes to
the chip bench's fourteen runs and the trim bench's thirty-one, which the specification's rows
need. At ss_cold the operating point of the whole part often takes ngspice's transient
fallback, which signoff notes for the chip, op, trim, chip_range, trim_vos2 and chip_ramp
benches in that run, and each fallback adds about 20 s to a run.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off, which this project needs. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the verdict for vouchop is SIGNOFF OPEN, which is not a sign-off. |
| ngspice 45 | every bench, with the kit's PSP models through OSDI |
| Verilator | the d_cosim library of the calibration logic (`ngspice vlnggen`) |
| KLayout (Python module, through $PYTHON_EXE) | layout/vouchop_core.py draws the core from the kit's PCells; layout/plot_layout.py makes the PNGs |
| Icarus Verilog 13 | the chip model, the logic's testbench and its reset test |
| OpenROAD-flow-scripts, Yosys, OpenROAD | the flow of the calibration logic (scripts/flow/flow.sh), from `$FLOW_HOME` or /opt/orfs/flow |
| IHP SG13G2 | the kit, found at `$PDK_ROOT/ihp-sg13g2` |
| Python 3 with numpy, pytest and matplotlib | measurement, tests and plots |

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | differential input, 350 mV common mode, from a 1 kOhm source |
| outp, outn | out | outputs at 600 mV common mode, 2 pF each |
| vocm | in | 600 mV common-mode reference, also the calibration tie level |
| ib | in | 5 uA bias current, drawn out of the pin; pok rises for any ib from 3.6 to 10 uA at every corner and seed (datasheet) |
| clk_chop | in | 50 kHz chopping clock |
| cal, bal, strobe, trim5 to trim0 | in | from vouchop_cal |
| rrl | in | mode: high runs the ripple-reduction loop after calibration, low holds it at its null |
| cmp, pok | out | to vouchop_cal |
| vdd, vss | supply | 1.2 V, ground |

The logic (`rtl/vouchop_cal.sv`) takes clk (1 MHz), en, pok and cmp, and drives cal, bal, strobe,
trim[5:0], trimh and ready. It is reset while en or pok is low, runs six trials of 16 cycles MSB
first, and raises ready 106 cycles after en. The code then holds until the next reset, and clk may
stop once ready is high. Note that the reset comes from the fall of en or pok: at power-up pok
starts low because the bias current has not yet flowed, so the logic always starts from reset.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit per block; vouchop_amp holds every block with the OTA input joints brought out, vouchop closes them |
| benches/ | ngspice decks run by signoff |
| rtl/ | calibration logic, its d_cosim wrapper and build fragment, the chip model, and the logic's testbench and reset test in rtl/tb |
| flow/ | the OpenROAD configuration, constraints and timing script of the calibration logic |
| layout/ | the KLayout script that draws the core cells, and the one that plots them |
| scripts/measure/ | measurement of the bench records (chip, trim, loop and supply benches) |
| scripts/model/ | the model bench, which takes the model's parameters from block runs, and the model's long records |
| scripts/tables/ | tables and plots made from runs (crossings, drift, area, the chip plot) |
| scripts/flow/ | the logic's testbench and the OpenROAD flow of the calibration logic |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | pytest tests, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | datasheet, design review, the model's description and records, crossings and drift tables, layout plots, notes on design failures (doc/failures) |
