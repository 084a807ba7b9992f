# Clocked gain 1.5 % below the held gain

The chip bench gave 15.76 V/V at tt while the loop bench's held gain was 15.95 V/V.

A single CH1 quad has 10 kOhm switches. With the 1 kOhm source, they charge the 8 pF of Cin with
a 90 ns time constant after each chopper edge, which costs about 0.9 % of every 10 us half
period.

CH1 is now four chopper quads in parallel, repeated as instances. The chip bench gives
15.95 V/V at tt.
