# A starved comparator read a good supply at 0.54 V

At ss_cold the supply bench's start-up ramp gave vok a pulse near 0.52 to 0.56 V. The comparator's
output co, taken on the vref side, floated up towards its tail while the pair had no current, and
a high co then meant a good supply. The current check passed at the same time because its sink, a
single 0.4 x 4 um NMOS on vbn, carried 50 nA at ss_cold instead of the 125 nA its ratio promised
(a 0.8 x 4 um one carried 0.12 to 0.22 uA over the corners, and an 8 x 80 um one 0.21 to 0.39 uA).

co is now taken on the tap's side, so a high co means a low supply, a PMOS pulls co high while the
current check is low, and a second stage trips where co sits level with c1. The sink is a series
stack of units of the bias block's own 8 x 4 um reference finger, which copied ib within 5 % over
the three corners (ten units gave 0.241, 0.228 and 0.251 uA for 0.25 uA).
