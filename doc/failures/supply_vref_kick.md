# vok chattered on the second ramp at ff_hot

With the larger comparator pair, vok rose, fell and rose again within 0.01 V on the second ramp of
the supply bench at ff_hot, and vref jumped from 0.397 to 0.423 V at each edge. The pair's gate
capacitance and the second stage's current source on vp kicked vref, which sits on about 1 MOhm.
A cap_cmim of about 2 pF on vref took the chatter away at ff_hot and left tt unchanged.
