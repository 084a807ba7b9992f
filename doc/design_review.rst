Design review
=============

The plan was read by reviewers who had no part in it, with only the requirements and the plan in
hand. They worked cases by hand and reported faults they could show. A second reading of the plan
added cases R1 and R2. Severity A blocks a binding row, B blocks a bench or CI, and C costs margin.
The "Covered by" column names what runs today. Where that is not yet built, the case is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 4 30 30

   * - Case
     - Failing case
     - Sev.
     - Fix or reason for none
     - Covered by
   * - DR1
     - Both OTA stages invert, so Cfb from outp back to gp closed a positive loop and the outputs
       latched to a rail.
     - A
     - Each Cfb crosses: outp returns through CH2 to gn, outn to gp.
     - The loop bench reports the margin of a negative loop only. The fault
       ``tests/faults/swap_cfb.patch`` swaps the two Cfb and fails loop_phase_margin
       (-85 deg at tt).
   * - DR2
     - Shorting g1 to g2 alone started each trial at A2 times the second stage's offset, about
       110 mV, which moved every decision by about 0.4 mV.
     - A
     - bal shorts outp to outn and g1 to g2 together, so each trial starts within a few mV.
     - The trim bench prints balance_mv (0.85 to 3.9 mV over 10 seeds at tt) and
       offset_after_trim. The fault ``tests/faults/balance_gates_only.patch`` restores the g1-g2
       short alone and fails offset_after_trim (7 of 10 seeds outside, up to 1.3 mV). The run with
       a second-stage device shifted by 10 mV is not built yet.
   * - DR3
     - An input held on Cin while the ties open left a 50 kHz square wave of 32 times the input.
     - C
     - While cal is high CH1 connects inp to both input plates, which shorts them and holds them
       at the input level. The ties open first, then the short, then Cfb and the choppers.
     - The chip bench holds +2 mV from before enable and prints ripple_mvpp. The zero-input run
       to compare it with is not built yet.
   * - DR4
     - After a supply ramp the OTA inputs sat near 0.34 V with the input pair cut off.
     - A
     - The logic resets to cal high, so the ties hold the OTA inputs at vocm from power-up.
     - The op bench ramps the supply in the reset state, releases cal and prints out_cm_mv and
       input_cm_error_mv.
   * - DR5
     - A part powered up with en already high never reset its logic.
     - C
     - The logic is reset while en or pok is low, released through a two-stage synchroniser.
     - ``tests/test_cal_cosim.py`` checks the reset state in co-simulation. The Icarus reset test
       (logic_reset) is not built yet.
   * - DR6
     - Windows that started at each input change biased gain_vv and offset_uv.
     - C
     - 11 chopping periods for each input, the first discarded, windows on clk_chop edges.
     - ``tests/test_measure.py``: a one-period shift moves offset_uv by under 1 uV and gain_vv by
       under 0.05 %, and no discard shows the bias.
   * - DR7
     - A model fed only with A0 and f_u could not reach 0.5 % agreement.
     - A
     - The model is to take A0, f_u, beta and the effective Cin/Cfb from block benches at the
       same corner.
     - Not built yet (model_agreement is pending). The loop bench already prints beta and
       gain_held_vv for it.
   * - DR8
     - A wiring slip in the top passed a hand-wired trim bench.
     - A
     - vouchop_amp holds every block and the wiring. vouchop only closes the joints, the trim bench
       instantiates vouchop_amp and the chip bench prints the final code.
     - The chip bench prints code. The fault ``tests/faults/reverse_trim.patch`` reverses the
       trim bits inside vouchop_amp and fails offset_after_trim (8 of 10 seeds outside, up to
       5.6 mV).
   * - DR9
     - NMOS switches passing 0.6 V were below threshold at ss_cold.
     - A
     - Chopper, tie and part switches use L = 1 um (42 kOhm at 0.6 V, ss_cold).
     - The chopper bench prints ron_kohm at every corner and the loop bench runs at ss_cold. The
       fault with a 0.13 um CH2 is not built yet.
   * - DR10
     - The trim bench's servo is an ideal element beside the blocks.
     - B
     - Kept. The servo sources sit in the joints outside vouchop_amp and are zero while the logic
       calibrates. The servo is proportional-integral, because a unity-gain servo around an OTA
       of 14 MHz would not be stable.
     - The trim bench. The copies with a +2 mV and a -2 mV threshold shift are not built yet.
   * - DR11
     - The stack around o1 had no margin at ff_hot.
     - C
     - The second stage sits near 0.5 V of V_GS with little drift, and the sinks are wide.
     - ota_ac prints the margin of the four devices around o1. The sink keeps 54 mV at ss_cold
       and the NMOS cascode 83 mV at ff_hot, against the 100 mV asked for, which is listed.
   * - DR12
     - The input pair's gate current against a pseudo-resistor moved the OTA inputs far from vocm
       when cold.
     - A
     - The pseudo-resistors take their gate from a PMOS replica that carries a few nA from vocm,
       so they stay near 10 GOhm. The input pair is 10 um2, which draws under 1 pA.
     - The op bench's input_cm_error_mv and the loop bench's hp_hz at every corner.
   * - R1
     - The shorted Cin plates floated during calibration, so release threw the OTA inputs far off
       vocm.
     - A
     - The plates are never left floating. During calibration CH1 connects inp to both plates.
     - Covered by the same CH1 state as DR3. The chip bench run from a supply ramp and after a
       long disable is not built yet.
   * - R2
     - pok can start the only calibration while the supply is still far below 1.14 V.
     - A
     - Still open. pok shows only that the bias current flows. A replica of the fold stack
       passed its current from 0.65 V at tt, because the cascode bias collapses to ground at low
       supply. A detector made of threshold voltages spreads by about 0.2 V over the corners,
       which is wider than the window between the OTA's limit near 1.0 V and 1.14 V, so the fix
       needs a voltage reference.
     - Listed in ``signoff/pending``.
