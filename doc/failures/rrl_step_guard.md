# A step guard on the sense inputs chattered and stopped the run

A step of the input kicks the loop, because the sense ties take their level only in the dead
times and the output moves for a microsecond or two after they open. On chip_range at tt (signoff
sim, schematic) the +12 mV to -12 mV flip on a clk_chop rise left a square wave of 13.7 mVpp one
period later, which then fell by about 0.55 a period to 0.0135 mVpp in the fifteenth (0.026 mVpp
at ff_hot). The flip back on a clk_chop fall left 19.7 mVpp. Saved nodes of the rise run show
why the kick stays bounded. The 384 mV step reaches the Gm3 gates as about 0.21 V, well beyond
Gm3's linear range, so Gm3 delivers its full current for the rest of the half period and Cint
moves by about 66 mV. That is a correction of about 0.4 mV referred to the input, a third of the
loop's 1.37 mV range, so the correction never rails and the recovery stays linear. The chip
bench's own ±2 mV flip left 9.9 mVpp, which was still 0.8 to 0.1 mVpp over the last five periods
of the minus window.

The first guard was two 4:1 PMOS pairs on a1 and a2 with mirror loads, which trip when the sensed
difference passes about 50 mV, and a NOR that closed the ties again while either one tripped. With
ordinary NOR sizes the ties never closed. A tripped detector's output rises only to its tail,
about 0.55 V, because the gate on the far side of the step sits near 40 mV, and the NOR settled
between its levels. The kick grew to 15.4 mVpp with the guard's extra gate load. With strong
pull-downs and weak long pull-ups the guard did trip, but the ties then opened and closed in a
loop through the detectors' delay while the outputs were still moving, and ngspice stopped with a
time step too small at node ib 0.8 us after the flip.

Fix: the detectors set a latch that holds the ties closed for the rest of the half period, and
every dead time clears it, so nothing can chatter. The pairs are 3:2, which trips near 15 mV at
the Gm3 gates, above what the settled loop and the edge spikes give there. The short chip_range
run at tt then moved Cint by 2.2 mV across the flip instead of 66 mV. The detectors' gates load
the sense capacitors, and with 3 x 2 um and 2 x 2 um pairs tau rose to 56.3 and 60.3 us at
ff_hot. Pairs of 1.5 x 1 um and 1 x 1 um and a Gm3 tail of 2/16 um instead of 2/17 um brought it
back to 48.8 and 52.6 us (loop bench, signoff sim, tt 38.3 and 44.5 us, ss_cold 36.3 and 44.5 us).
