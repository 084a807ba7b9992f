# A step guard on the sense inputs either chattered or cut the loop's range

A step of the input kicks the loop, because the sense ties take their level only in the dead
times and the output moves for a microsecond or two after they open. On chip_range at tt (signoff
sim, schematic) the +12 mV to -12 mV flip on a clk_chop rise left a square wave of 13.7 mVpp one
period later, which then fell by about 0.55 a period to 0.0135 mVpp in the fifteenth (0.026 mVpp
at ff_hot). The flip back on a clk_chop fall left 19.7 mVpp and was back under 0.014 mVpp in its
fifteenth period. Saved nodes of the rise run show why the kick stays bounded. The 384 mV step
reaches the Gm3 gates as about 0.21 V, well beyond Gm3's linear range, so Gm3 delivers its full
current for the rest of the half period and Cint moves by about 66 mV. That is a correction of
about 0.4 mV referred to the input, a third of the loop's 1.37 mV range, so the correction never
rails and the recovery stays linear. The chip bench's own ±2 mV flip left 9.9 mVpp at tt.

Three guards were tried, each a pair of window detectors on a1 and a2 (ratioed PMOS pairs with
mirror loads, so that the threshold is n U_T ln of the ratio and does not depend on the tail).

1. A 4:1 pair (about 50 mV) and a NOR that closed the ties while either detector tripped. A
   tripped detector's output rises only to its tail, about 0.55 V, so with ordinary sizes the NOR
   settled between its levels and the ties never closed (15.4 mVpp kick). With strong pull-downs
   and weak pull-ups the guard tripped, but the ties then opened and closed through the
   detectors' delay while the outputs were still moving, and ngspice stopped with a time step too
   small at node ib 0.8 us after the flip.
2. A 3:2 pair (about 15 mV) setting a latch that held the ties closed for the rest of the half
   period, cleared in every dead time. Nothing chattered, the ±12 mV flip moved Cint by 2.2 mV
   instead of 66 mV, and the chip bench's ±2 mV flip left 3.6 instead of 9.9 mVpp. But the latch
   also blanked every large square wave that the loop must slew through, so rrl_range read 0.21,
   0.07 and 0.91 mV at tt, ss_cold and ff_hot against at least 1 mV. The detectors' gates also
   lengthened tau by about 15 % until they were made smaller.
3. The same latch with a 12:1 pair (about 90 mV at 27 C and 70 mV at -40 C). rrl_range read 1.12
   and 1.27 mV at tt and ff_hot but 0.52 mV at ss_cold, where the 3 mV residual of the range bench
   gives about 60 mV at the Gm3 gates. The threshold is proportional to absolute temperature, so
   no ratio separates that square wave at -40 C from a ±12 mV step at 85 C with margin.

The guard is not in the cell. The kick of a step on either edge is bounded by Gm3's saturation
current to about a third of the loop's range, and rrl_step reads it after a flip on a rise and
after a flip back on a fall.
