# A step guard on the sense inputs chattered and stopped the run

A step of the input kicks the loop, because the sense ties take their level only in the dead
times and the output moves for a microsecond or two after they open. On chip_range at tt (signoff
sim, schematic) the +12 mV to -12 mV flip on a clk_chop rise left a square wave of 13.7 mVpp one
period later, which then fell by about 0.55 a period to 0.0135 mVpp in the fifteenth (0.026 mVpp
at ff_hot). Saved nodes of the same run show why the kick stays bounded. The 384 mV step reaches
the Gm3 gates as about 0.21 V, well beyond Gm3's linear range, so Gm3 delivers its full current
for the rest of the half period and Cint moves by about 66 mV. That is a correction of about
0.4 mV referred to the input, a third of the loop's 1.37 mV range, so the correction never rails
and the recovery stays linear.

We tried to keep such a step out of Cint altogether with a guard: two 4:1 PMOS pairs on a1 and a2
with mirror loads, which trip when the sensed difference passes about 50 mV, and a NOR that closes
the ties again while either one trips. In the first version the NOR had ordinary sizes, and a
tripped detector's output rose only to its tail, about 0.55 V, because the gate on the far side
of the step sat near 40 mV. The NOR then settled between its levels and the ties never closed, so
the kick grew to 15.4 mVpp with the guard's extra gate load. With strong pull-downs and weak long
pull-ups the guard did trip, but the ties then opened and closed in a loop through the
comparators' delay while the outputs were still moving, and ngspice stopped with a time step too
small at node ib 0.8 us after the flip. A ±2 mV flip reaches the gates as about 35 mV, below the
guard's threshold, so the guard would not have helped the chip bench's step either.

The guard is not in the cell. The kick of a step on either edge is bounded by Gm3's saturation
current, and rrl_step reads it after a flip on a rise and after a flip back on a fall.
