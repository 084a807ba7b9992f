# The drift bench lost its code to a redirect

The first run of benches/trim_drift.sp found code 0 for every seed and then failed on the
`alter` lines. In an ngspice control block, `let bit5 = v(trim5)[last] > v(vdd)[last]/2` is read
as a command with its output redirected to a file named `v(vdd)[last]/2`, so bit5 was never set.
The comparisons now use `gt`, and the run reads the code that the logic found.
