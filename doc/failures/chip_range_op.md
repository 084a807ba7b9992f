# The chip bench at the edge of the input range stopped at its operating point

chip_range at ss_cold stopped before its transient with too many alternations between the analog
and event-driven parts of the operating point. With +12 mV held at the input from the start,
the latch output and pok crossed the bridges' thresholds again and again during source stepping.

The bench now allows 200 such alternations (`.option maxopalter=200`), a simulator limit, not a
nodeset or a change to the circuit. The operating point then converges at every corner, through
ngspice's transient fallback, which signoff notes for this bench as for chip, trim, trim_vos2 and
chip_ramp.
