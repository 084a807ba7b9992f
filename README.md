# vouchop

vouchop is a capacitively coupled chopper instrumentation amplifier with a gain of 16, made to sit
between a bridge sensor and a microcontroller's ADC. It is built on IHP SG13G2 low-voltage devices
at 1.2 V (1.14 to 1.26 V, -40 to 85 C). At start-up a successive-approximation search trims the
first stage's offset through a 6-bit current DAC, so that the chopper leaves little ripple for the
ADC to see. Every analog block is hand-written SPICE on the kit's devices. The calibration logic is
synthesisable SystemVerilog, co-simulated in ngspice through d_cosim and Verilator.

## Block diagram

```
         CH1          Cin (16 units)                  OTA                          CH2        Cfb (1 unit)
inp --o-[chop]--+--||--+-- gp --[stage 1]--o1--[CH3]--g1--[stage 2]--outp--[chop]--+--||-- to gn
inn --o-[chop]--+--||--+-- gn --[ +trim  ]--o2--[CH3]--g2--[ Miller ]--outn--[chop]--+--||-- to gp
   1 kOhm       inp on both    |       ^                      |    ^                  pseudo-R across
                plates in cal  tie to  trim[5:0]            bal   CMFB                each Cfb
                               vocm                               latch --> cmp --> vouchop_cal
```

CH1 modulates the input ahead of the input capacitors, CH3 demodulates between the two OTA stages
and CH2 modulates the output again before the feedback capacitors. Both stages invert, so each Cfb
crosses to the opposite OTA input. During calibration the OTA inputs are tied to vocm, Cfb is
parted from CH2, CH1 holds both input plates at inp, and the latch reads the sign of the output at
full open-loop gain.

## Results

All figures come from the schematic (estimated wire loads, no layout yet), in one run of
`signoff run signoff/vouchop.toml` at tt (1.2 V, 27 C), ss_cold (1.14 V, -40 C, worst-case
passives) and ff_hot (1.26 V, 85 C, best-case passives), with 10 fixed-seed mismatch runs at tt
where the row asks for them. "Worst" is the value nearest its limit.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| OTA DC open-loop gain, choppers held | at least 66 dB | 83.0 dB | ff_hot | met |
| Loop phase margin, choppers held | at least 55 deg | 93.4 deg | ff_hot | met |
| High-pass corner | at most 100 Hz | 66.2 Hz | ff_hot | met |
| Common-mode overshoot, 50 mV step on vocm | at most 25 % | 16.3 % | ss_cold | met |
| Gain at typical, choppers clocked (main function) | 15.68 to 16.32 V/V | 15.950 V/V | tt | met |
| Gain, choppers clocked | 15.68 to 16.32 V/V | 15.942 V/V | ff_hot | met |
| Output common mode after a supply ramp | 580 to 620 mV | 607.8 mV | ff_hot | met |
| Supply current | at most 200 uA | 129.4 uA | tt | met |
| Offset after trim, 10 seeds | within 0.5 mV | 0.429 mV | tt seed 9 | met |
| Calibration cycles to ready, 10 seeds | at most 120 | 106 | tt | met |
| Trim step referred to the input | at most 0.4 mV | 0.356 mV | ff_hot | met |
| Model against transistors | within 0.5 % | | | not built |
| Logic bench, reset test, flow | | | | not built |
| Noise at 50 kHz, .noise estimate (stretch) | at most 45 nV/rtHz | 38.5 nV/rtHz | ff_hot | met |
| Residual clocked offset, 10 seeds (stretch) | within 20 uV | 14.3 uV | tt seed 9 | met |

The offset before trim spans -2.3 to +4.2 mV over the 10 seeds. Every unmet row and
every part not built yet is listed, with its reason, in `signoff/pending`, which CI prints.

![chip bench at tt](doc/chip_tt.png)

The plot shows the chip bench at tt in the same run. The outputs swing during the six trials of
the search, ready rises at 110.5 us (106 calibration clocks after enable), and the output then
steps from +32 mV to -32 mV as the input goes from +2 mV to -2 mV.

## Commands

The main job, the chip bench at typical with its plot (doc/chip_tt.png, made by
`scripts/plot_chip.py`):

    make chip

The tests, which `.ci/run` calls: unit tests of the measurement code, the co-simulated logic and
the Makefile, then `signoff run` on every configuration in `signoff/`:

    make test

`make help` lists the other targets. One chip run took 112 s on one thread (tt, measured with
`signoff sim signoff/vouchop.toml chip --corner tt --samples 0`). A whole `signoff run` took about 11 minutes
on 8 cores, of which the rows took 409 s and the planted faults 237 s.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the verdict is not a sign-off. |
| ngspice 45 | every bench, with the kit's PSP models through OSDI |
| Verilator | the d_cosim library of the calibration logic (`ngspice vlnggen`) |
| IHP SG13G2 | the kit, found at `$PDK_ROOT/ihp-sg13g2` |
| Python 3 with numpy, pytest and matplotlib | measurement, tests and plots |

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | differential input, 350 mV common mode, from a 1 kOhm source |
| outp, outn | out | outputs at 600 mV common mode, 2 pF each |
| vocm | in | 600 mV common-mode reference, also the calibration tie level |
| ib | in | 5 uA bias current, drawn out of the pin |
| clk_chop | in | 50 kHz chopping clock |
| cal, bal, strobe, trim5 to trim0 | in | from vouchop_cal |
| cmp, pok | out | to vouchop_cal |
| vdd, vss | supply | 1.2 V, ground |

The logic (`rtl/vouchop_cal.sv`) takes clk (1 MHz), en, pok and cmp, and drives cal, bal, strobe,
trim[5:0] and ready. It is reset while en or pok is low, runs six trials of 16 cycles MSB first,
and raises ready 106 cycles after en. The code then holds until the next reset.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit per block; vouchop_amp holds every block with the OTA input joints brought out, vouchop closes them |
| benches/ | ngspice decks run by signoff |
| rtl/ | calibration logic, its d_cosim wrapper and build fragment |
| scripts/ | measurement of the chip and trim records, the chip plot |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | pytest tests, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | datasheet, design review, notes on design failures |
