# The common-mode step overshot with wide CMFB pairs

After the o1 repairs the cm_step bench showed 29 % overshoot at ss_cold against 25 %.

The CMFB's input pairs had been widened for matching. Their gate capacitance sat on the outputs
and their slower mirrors added a pole near the common-mode crossing. At 10/1 um the overshoot
was still 24.3 %, too near the limit.

The pairs are now 5/1 um. The cm_step bench gives 16.6, 3.1 and 0.0 % at ss_cold, tt and
ff_hot.
