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
       offset_after_trim. The trim_vos2 bench repeats the trim bench with one second-stage input
       device shifted by 10 mV; its row vos2_shift holds the offset after trim within 0.5 mV and
       its row balance_residue holds balance_mv under 25 mV at every corner. The fault
       ``tests/faults/balance_gates_only.patch`` restores the g1-g2 short alone. On the trim
       bench's seeds it failed offset_after_trim (7 of 10 seeds outside at tt, up to 1.3 mV); it
       is aimed at balance_residue, which judges three runs where offset_after_trim judges 30,
       and there it drives balance_mv from 4.5 to 12.5 mV to 249 to 359 mV.
   * - DR3
     - An input held on Cin while the ties open left a 50 kHz square wave of 32 times the input.
     - C
     - While cal is high CH1 connects inp to both input plates, which shorts them and holds them
       at the input level. The ties open first, then the short, then Cfb and the choppers.
     - The chip_stored bench calibrates one part with no input, reads the output, then
       calibrates it again with +2 mV held from before enable. Its row stored_input_ripple (tt)
       holds the 50 kHz square wave of the second within 2 mVpp of the first: 3.146 and
       3.135 mVpp at tt, where a stored input would add 64 mVpp. The whole ripple is not
       compared, because at +2 mV it holds edge spikes of about 13 mV that scale with the signal
       (15.6 mVpp against 3.9 mVpp at zero input, from the same run).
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
     - Row model_agreement at every corner (see DR17), with the loop running.
   * - DR8
     - A wiring slip in the top passed a hand-wired trim bench.
     - A
     - vouchop_amp holds every block and the wiring. vouchop only closes the joints, the trim bench
       instantiates vouchop_amp and the chip bench prints the final code.
     - The chip bench prints code. The fault ``tests/faults/reverse_trim.patch`` reverses the
       trim bits inside vouchop_amp and fails trim_step on ota_ac, whose largest step is then the
       jump between reversed codes.
   * - DR9
     - NMOS switches passing 0.6 V were below threshold at ss_cold.
     - A
     - Chopper, tie and part switches use L = 1 um (42 kOhm at 0.6 V, ss_cold).
     - The chopper bench's row switch_resistance (one switch passing 0.5 V, at most 300 kOhm)
       at every corner, and the loop bench at ss_cold. The fault
       ``tests/faults/short_chopper.patch`` netlists and draws every chopper switch at 0.13 um; it
       leaves loop_phase_margin met at tt and ff_hot (96 and 94 deg), since CH2 is now four quads
       in parallel, and the loop bench does not converge with it at ss_cold, so it is a listed
       miss in ``signoff/pending``.
   * - DR10
     - The trim bench's servo is an ideal element beside the blocks.
     - B
     - Kept. The servo sources sit in the joints outside vouchop_amp and are zero while the logic
       calibrates. The servo is proportional-integral, because a unity-gain servo around an OTA
       of 14 MHz would not be stable.
     - The trim bench. The servo bench holds the logic pins at their reset state, shifts the
       OTA input by +2 mV and by -2 mV, and its rows servo_plus and servo_minus ask the servo to
       read each within 0.1 mV.
   * - DR11
     - The stack around o1 had no margin at ff_hot.
     - C
     - The second stage sits near 0.5 V of V_GS with little drift, and the sinks are wide.
     - ``make headroom`` prints V_DS - V_DSAT of the four devices around o1 on the schematic
       at ss_cold, tt and ff_hot. After the repair in ``doc/failures/o1_window.md`` the least is
       111 mV (NMOS cascode, ff_hot).
   * - DR12
     - The input pair's gate current against a pseudo-resistor moved the OTA inputs far from vocm
       when cold.
     - A
     - The pseudo-resistors take their gate from a PMOS replica that carries a few nA from vocm,
       so they stay near 10 GOhm. The input pair is 10 um2, which draws under 1 pA. The replica's
       wide fingers do not follow the narrow pseudo-resistors over process, so fast devices at
       -40 C miss the high-pass corner (``doc/failures/highpass_spread.md``).
     - The op bench's input_cm_error_mv and the loop bench's hp_hz at every corner, and the
       loop bench at the crossings (``make crossings``). The fast, cold miss is listed in
       ``signoff/pending``.
   * - R1
     - The shorted Cin plates floated during calibration, so release threw the OTA inputs far off
       vocm.
     - A
     - The plates are never left floating. During calibration CH1 connects inp to both plates.
     - The chip_ramp bench ramps the supply, vocm and ib over 20 us with en high from 1 us,
       holds en low for 100 us, calibrates again and measures the gain; its row gain_after_ramp
       asks for the gain within 2 %.
   * - R2
     - pok can start the only calibration while the supply is still far below 1.14 V.
     - A
     - Still open. pok shows only that the bias current flows. A replica of the fold stack
       passed its current from 0.65 V at tt, because the cascode bias collapses to ground at low
       supply. A detector made of threshold voltages spreads by about 0.2 V over the corners,
       which is wider than the window between the OTA's limit near 1.0 V and 1.14 V, so the fix
       needs a voltage reference.
     - Listed in ``signoff/pending``.
   * - DR13
     - ota_ac read the trim step only between codes 100000 and 011111, the smallest step, because
       the MSB unit ran short through a steering switch sized for one unit. The other steps
       reached 0.425 mV at ff_hot.
     - A
     - Each steering switch is sized with its unit. The unit current follows the input pair's g_m
       through a quarter-size replica pair with 40 mV across its gates, so the step no longer
       grows from ss_cold to ff_hot (``doc/failures/trim_step_range.md``).
     - ota_ac sweeps all 64 codes and prints lsb_mv, the largest step, and range_mv; row
       trim_step at every corner, and core_trim_step of vouchop_core on the extracted DAC.
   * - DR14
     - The search kept a bit while outp was above outn, so the residual after trim lay between
       zero and one step, 0.429 mV at tt seed 9.
     - A
     - A half unit (trimh) sits on one side while cal is high and moves to the other when cal
       falls, so the residual is centred within half a step plus the step error.
     - Row offset_after_trim over 10 seeds at each of tt, ss_cold and ff_hot; the servo bench
       (DR10) shows the sign of a known shift.
   * - DR15
     - The NMOS CH2 and part switches rose to 316 kOhm at 0.7 V on one output at ss_cold, so the
       feedback weakened beyond about 12 mV at the input.
     - A
     - CH2 is four chopper quads in parallel and the part switches are 4/1 um with two fingers,
       to keep their R_on Cfb pole far above the loop crossing at 0.7 V on one output. That pole
       was not computed on its own; the chip_range run below shows the feedback holding there.
     - The chip_range bench, the chip bench with +12 mV and then -12 mV at the input, and its row
       input_range (gain within 2 %) at every corner. The input range is stated as +-12 mV.
   * - DR16
     - A code found at 27 C is held over temperature. With a unit current that follows ib while
       g_m1 falls when hot, a seed corrected by 3.8 mV would be over-corrected by an estimated
       0.6 to 0.7 mV at 85 C, and the residual reaches the outputs as a 50 kHz square wave of
       about 34 times itself.
     - C
     - The unit current follows g_m1 (DR13), so the correction tracks the pair. The datasheet
       gives the held offset at both ends of the range and the ripple it brings.
     - ``make drift`` (benches/trim_drift.sp, 10 seeds at tt): each seed calibrated at 27 C,
       its code held, the offset read at -40 C and 85 C, in ``doc/drift.md``. The held offset
       stays within -0.274 to +0.165 mV.
   * - DR17
     - ota_ac's ugf_hz reads 30 MHz at ss_cold, 13 MHz at tt and 4.6 MHz at ff_hot, because the
       rppd zero of the second stage distorts the open-loop response. A model that took f_u from
       it would integrate ten times too fast at ss_cold.
     - C
     - The model bench takes f_u from the open-loop integration slope in the calibration
       configuration (benches/model/slope.sp, the output slope between codes 32 and 36): 2.94,
       3.17 and 2.86 MHz at tt, ss_cold and ff_hot.
     - Row model_agreement at every corner: the model's chopped gain against the transistors'
       on one stimulus. The planted fault ``tests/faults/cfb_large.patch`` (Cfb drawn 3 % large)
       moves the model's gain through the Cin/Cfb that it reads from the loop bench, and fails
       the row model_gain.
   * - DR18
     - With the core drawn, a configuration that listed only the drawn cells left the other
       blocks undefined, and ota_ac's device probes would be renumbered by the extraction.
     - B
     - ``signoff/vouchop_core.toml`` lists only the three drawn cells with their layouts; its
       decks include the other blocks' schematics. The row benches read node voltages only; the
       device margins moved to ``make headroom``, which runs on the schematic. The pseudo-resistor
       replica sink stays in vouchop_capnet.
     - ``signoff run signoff/vouchop_core.toml``: DRC, LVS, extraction, the three core rows at
       every corner and the planted layout fault ``tests/faults/layout_pair_swap.patch``.
   * - DR19
     - Ten seeds at three corners for the calibration rows and faults that rerun their row at
       every corner lengthen a whole run.
     - B
     - Each fault is aimed at the shortest bench that catches it: the reversed trim bits at
       ota_ac's trim_step, the swapped Cfb at the loop bench, and the g1-g2 balance at
       trim_vos2's balance_residue, three runs where offset_after_trim needs 30. The trim
       benches end at 166 us, 20 us after the servo closes, and the chip and trim benches stop
       clk_cal once ready is high. The stretch row residual_offset keeps
       its seeds at tt.
     - The time of the last whole run is in the README.
   * - DR20
     - At +2 mV input each chopping edge pulled the outputs about 12 mV towards zero for some
       50 ns, so the output ripple was 15.6 mVpp where the square wave of the residual offset was
       3.2 mVpp. An ADC sampling at an arbitrary time reads that as a gain error.
     - A
     - The cause was timing. Four CH1 quads and the 1 kOhm source settled the Cin plates in
       about 27 ns, four CH2 quads and the part switch settled the Cfb plates in about 7 ns, so
       the virtual ground carried the feedback charge alone for some 20 ns. CH1 is now one quad
       (about 90 ns) and 160 kOhm of rppd sits in series with each Cfb, half on each side of
       CH2, so both charges reach gp and gn together. CH1's four gate drivers are matched gates,
       and CH3 runs on phases of its own that overlap through the dead time, so o1 and o2 never
       float (``doc/failures/edge_spikes.md``, four attempts).
     - Row edge_ripple on the chip bench (the deviation of outp - outn from its own period
       average over the last five periods at +2 and -2 mV, at most 1 mVpp) at every corner;
       chip_range prints the same figure at +-12 mV. Row ch3_overlap on the phases bench.
   * - DR21
     - CH4 turns Gm3's own offset into a 50 kHz current, which Cint integrates into a triangle.
       Copied by Gm4 into the fold nodes, it would leave a sawtooth of about V_os3 T/(2 tau) at
       the outputs, 0.6 mVpp for 3 mV, against the 0.3 mVpp budget.
     - B
     - Gm4 reads Cint through a hold capacitor that is sampled in the dead time before each phs
       rise, where CH4 is open and the triangle is the same every period.
     - Row rrl_ripple on the loop bench at every corner. Row rrl_square_seeds reads the square
       wave of the chip bench's ten seeds, whose mismatch reaches Gm3 and Gm4.
   * - DR22
     - A step at the outputs kicks the correction by beta dV T/(4 tau). When cal falls the last
       trial leaves up to 80 mV at the outputs, a kick of 0.45 mV if the loop were running, and
       a +-12 mV input step kicks it by about 1.1 mV. The tau window between the settling and
       unity-gain budgets is narrow.
     - B
     - The hold releases in the dead time before a phs rise, one to two chopping periods after
       cal falls, from three set-reset latches strobed in that dead time
       (``doc/failures/rrl_release_race.md`` has the race that the first chain met). Settling is
       judged 15 periods after the release.
     - The loop bench prints tau_us (row rrl_tau, 32 to 57 us) and refuses its figures unless the
       hold released on a clk_chop rise at least one period after cal fell. Row rrl_step on
       chip_range: the square wave 15 periods after the +12 mV to -12 mV step.
   * - DR23
     - A fixed Gm4 full scale of +-0.18 uA covers +-1 mV at ff_hot but only +-0.69 mV at ss_cold,
       where g_m1 is highest.
     - B
     - Gm4's tail is eight trim units on vbt, the g_m-following trim reference, so its full
       scale follows g_m1 and covers about 1.3 to 1.4 mV at every corner.
     - Row rrl_range on the short rrl_range bench (at least 1 mV, the smaller of the two sides)
       at every corner. The planted fault ``tests/faults/swap_ch4.patch`` (CH4's outputs swapped,
       a positive loop) fails it.
   * - DR24
     - Two other cures of the edge spike break this design. CH3 at the folded cascode's sources
       would sit near 0.8 V at ss_cold, where an NMOS switch with 1.14 V on its gate does not
       conduct. A loop crossing below 50 kHz would cut the balance's integration to 0.07 V per
       mV and need trials of about 45 cycles, far beyond 120 cycles to ready.
     - B
     - Both struck. CH3 stays at o1 and o2 with its own overlapping phases, and the loop crossing
       stays near 190 kHz; CH1 and CH2 are matched in time constant instead.
     - Rows edge_ripple, ready_time and loop_phase_margin.
   * - DR25
     - After ready, a supply dip with clk_cal stopped left the part in calibration, since pok low
       resets the logic.
     - B
     - Not built yet. The supply check's cell and its short bench are in; its wiring into pok
       and the logic's handling of pok after ready are not, because a flag that keeps pok out of
       the reset after ready powers up at random (``doc/failures/supply_dr25_power_up.md``).
     - Listed in ``signoff/pending`` (supply_logic).
   * - DR26
     - Gm3's PMOS loads and their cascodes fed Cint without passing through CH4, so their
       mismatch was a steady current that the loop could only cancel with a square wave at the
       outputs. With 3 mV in series with one load's gate the loop bench left 5.49 mVpp at tt
       (0.267 without it), and the chip bench's ten seeds left 0.04 to 6.7 mVpp.
     - A
     - The loads are chopped by PMOS switches on phx and phs in step with CH4, and the sinks sit
       ahead of CH4. On the loop bench at tt (cell of 5c8e14a) the square wave 15 periods after
       the change to -0.3 mV read 0.0238 mVpp, 0.0249 with 3 mV in series with the gate of load
       xg3la and 0.0239 with 3 mV in series with the gate of input xg3a. The chip bench's ten
       seeds still settled to square waves of up to 0.45 mVpp (seed 4). Runs with the mismatch
       of one group of the cell's devices at a time traced that to the boost amplifiers of the
       regulated cascodes, which sit after CH4 and whose V_GS mismatch drove a steady current
       through the sinks' g_ds. They are now chopped in step with CH4, and seed 4 decays towards
       zero (``doc/failures/rrl_seed_floor.md``).
     - Row rrl_square_seeds on the chip bench's ten seeds at tt, listed in ``signoff/pending``
       with rrl_seed_floor.
   * - DR27
     - The integrator leaked about 1.1 nS, so the loop's DC gain was near 70 at tt and 45 at
       ff_hot, and rrl_ripple and rrl_step missed there.
     - B
     - Block runs found the leak in the plain cascodes over the sinks (1.03, 1.67 and 0.69 nS at
       tt, ff_hot and ss_cold). Regulated cascodes, each with a long boost device and a MIM on
       its gate, brought it to 0.018, 0.051 and 0.012 nS (``doc/failures/rrl_integrator_leak.md``).
       The model bench's fit reads 0.036 to 0.074 nS.
     - Row rrl_loop_gain on the loop bench (at least 300): the open-loop change of the square
       wave between the two residuals over the change of the settled square waves. Rows
       rrl_ripple and rrl_step at every corner.
   * - DR28
     - The noise bench lost its operating point at tt with rrl high.
     - B
     - The noise bench holds the loop at its null with rrl low, which keeps Gm4 biased and gives
       Cint its DC path, so Gm4's noise stays in the estimate.
     - Row noise_density at tt, ss_cold and ff_hot.
   * - DR29
     - An ADC that samples at an arbitrary time still reads the edges.
     - C
     - The datasheet gives the error against the sampling delay after each edge
       (``doc/sampling_window.md``) and tells the integrator to sample both halves at the same
       delay.
     - Row edge_settle on the chip bench, listed in ``signoff/pending``, and the stretch row
       edge_settle_range on chip_range.
   * - DR30
     - The first loop cell had 158 devices, about 100 of them in its release chain, delay line
       and refresh logic, and doubled the time of every whole-amplifier transient.
     - B
     - The release counter is three ratioed latches, strobed in the dead time before each phs
       rise from clk_chop and the two phases, and the loop bench runs one transient for both
       signs. The swapped-CH4 fault moved to the short rrl_range bench.
     - The README's budget table, with the time of the last whole run.
   * - DR31
     - The loop's time constant left its window at the low supply on the crossings.
     - C
     - Gm3's current comes from a long PMOS reference on ib and Gm4's tail from vbt. The
       crossings are rerun with the present cell (``doc/crossings.md``).
     - ``make crossings``, listed in ``signoff/pending`` (crossing_rrl) while it misses.
   * - DR32
     - The review traced the bump left at each edge to CH2's own channel charge.
     - A
     - Both proposed cures were run at tt and neither helped: the whole 160 kOhm between CH2
       and the part switch raised the edge ripple from 2.17 to 2.74 mVpp, and half-size dummies
       on CH2's Cfb side changed nothing beyond 0.05 mV (``doc/failures/edge_spikes.md``). What
       sets the settling is an overshoot of about 0.55 mV per 2 mV of input near 0.4 us.
     - Rows edge_ripple and edge_settle, listed in ``signoff/pending``.
   * - DR33
     - The benches stepped the input only on a clk_chop rise, and a step kicks the loop.
     - B
     - chip_range steps back on a clk_chop fall, and rrl_step reads the worse of the two steps.
       With the ties at both edges a step on either edge is seen for one half period, and Gm3's
       saturation bounds its kick to about a third of the loop's range, so the correction never
       rails. Three guards that closed the ties on a large step either chattered or cut the
       loop's range (``doc/failures/rrl_step_guard.md``), and none is in the cell.
     - Row rrl_step on chip_range at every corner.
   * - DR34
     - Holding the loop to 30 % of a transient does not bring CI to 150 CPU-minutes.
     - B
     - The README keeps a budget per bench, in simulated microseconds times runs and
       CPU-minutes, with the time of the last whole run.
     - Listed in ``signoff/pending`` (ci_time) while the run is over its budget.
   * - DR35
     - A bandgap that has not reached its value reads as a good supply.
     - A
     - The supply check compares its reference's own current with a share of the bias current
       before it lets its output rise (``cells/vouchop_supply.spice``). Its bench stops at
       ss_cold during the start-up ramp.
     - The supply rows on the short bench of the cell, listed in ``signoff/pending``.
   * - DR36
     - Only the rising threshold of the supply check was bounded.
     - B
     - Rows for the rising and the falling threshold. The falling one is held against 1.0 V
       until the supply sweep gives the lowest working supply.
     - Rows supply_rise and supply_fall, listed in ``signoff/pending``.
   * - DR37
     - After each edge the outputs settle with a tail that grows faster than the signal.
     - B
     - Runs of chip_range traced it to the pseudo-resistors, which run from the chopped Cfb
       plate about 100 mV above gp and gn at +-12 mV and conduct exponentially there (76 pA at
       +101 mV against 1.6 pA at -91 mV), a droop of 0.16 mV/us at tt. Longer pseudo-resistors
       settled chip_range in 3.85 instead of 7.62 us at tt but lost the chip bench's operating
       point, so they are not in (``doc/failures/edge_tail.md``).
     - The stretch row edge_settle_range on chip_range.
   * - DR38
     - With the loop running, the two half periods differed for a moving input.
     - B
     - The sense ties close at both edges, so a ramp reads the same in both halves and cancels
       in CH4, and the loop no longer follows the signal's movement.
     - Row rrl_ramp, a 300 us input ramp at 7.5 mV/ms on the whole amplifier.
   * - DR39
     - At 1.26 V and -40 C, and with fast devices at -40 C, pok stayed low at 5 uA of ib.
     - A
     - The detector's pull-down is two 20 um devices in series.
     - Rows pok_bias, pok_threshold (seeds too) and ready_ff_cold.
