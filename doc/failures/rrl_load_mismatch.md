# With mismatch the loop settles to a square wave of its own

A seed variant of the loop bench (a servo in the joints nulled the part's own offset while cal
was high, then -0.3 mV was placed and the loop ran) left 0.119 mVpp 15 periods after
the release with no mismatch at tt, but 1.41 mVpp and 0.84 mVpp on the first two seeds, against
0.3 mVpp. Both seeds settle flat to those values, one from each side, so they are floors rather
than a slow decay.

The likely cause, found by reasoning and not yet shown by a run, is the part of Gm3 that sits
after CH4. The PMOS loads and their cascodes feed Cint directly, so any mismatch between the two
load currents is a steady difference current into Cint that CH4 never chops. The loop can only
cancel it with a demodulated Gm3 current, that is with a square wave at the outputs of about
sigma(I_load) / I_load times n·U_T, some 1 mV for a few per cent of mismatch.

That variant took about 100 s a seed, so it was dropped to keep CI within its time. The stretch
row rrl_square_seeds now reads the square wave on the chip bench's ten seeds, which CI runs for
the residual offset anyway.

Not fixed yet. Ways out are load currents much smaller than the Gm3 pair's current (sinks only
slightly above the pair current), larger and degenerated load devices, or loads whose currents
pass through CH4 as well.
