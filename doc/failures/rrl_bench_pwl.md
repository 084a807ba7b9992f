# The loop bench placed no residual

The first loop bench gave each joint source pwl() values written as braced expressions of
.param values, and ran the second sign after alterparam and reset. Both runs came out identical,
with no step at 360 us: this ngspice reads a braced expression inside pwl() as zero, without a
warning, so the bench measured the part's own residual twice. A three-line deck showed the same.

Fix: the joint sources take numbers, and the second run changes them with
alter @vjp[pwl] = [ ... ], which the same three-line deck confirmed. measure_rrl.py fails when the
square wave before the release does not change between the two runs.
