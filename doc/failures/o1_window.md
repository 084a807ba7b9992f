# The devices below o1 kept under 100 mV above V_DSAT

The headroom bench (`make headroom`, schematic) showed the sink below o1 with 54 mV above V_DSAT
at ss_cold and the NMOS cascode with 83 mV at ff_hot, against the 100 mV window of the
architecture. The cascode gate vcn came from a stacked diode whose drop moved the wrong way with
the corners: at ss_cold it pressed the sink, at ff_hot it left the cascode too little.

Tried, each with the headroom bench at ss_cold, tt and ff_hot:

- Cascodes 24/4 um: the margins were met, but the common-mode step overshot 37 % at ss_cold.
- Cascodes 16/1 um: the ss_cold operating point did not converge.
- Cascodes 16/0.5 um: the NMOS cascode fell to 86 mV at ff_hot.
- Second stage at 20 uA: the NMOS cascode fell to 72 mV.

Fix: vcn is a 14/4 um diode plus 5 uA in 63 kOhm of rppd, so that the resistor's drop, about
0.3 V, sets the sinks' V_DS, and the second stage runs at 25 uA. A run of `make headroom` on the
schematic, after the g_m-following trim reference went in, gives at least 111 mV on all four
devices at every corner (fold, PMOS cascode, NMOS cascode, sink: 118, 141, 235, 171 mV at
ss_cold; 150, 161, 169, 146 at tt; 181, 190, 111, 122 at ff_hot).
