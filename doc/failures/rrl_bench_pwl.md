# The loop bench placed no residual

The first loop bench gave each joint source pwl() values written as braced expressions of a
parameter named sgn and the residual, and ran the second sign after alterparam and reset. Both
runs came out identical, with no step at 360 us, so the bench measured the part's own residual
twice. sgn is the name of ngspice's sign function, and a three-line deck showed that
{sgn*residual/2} evaluates to zero there while the same expression with a parameter named sign
gives 0.15 mV.

Fix: the joint sources take numbers, and the second run changes them with
alter @vjp[pwl] = [ ... ], which another three-line deck confirmed. measure_rrl.py fails when
the square wave before the release does not change between the two runs.
