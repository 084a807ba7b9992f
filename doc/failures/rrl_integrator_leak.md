# The integrator leaked through its cascodes

The first loop cell settled every placed residual to about a seventieth of its first square wave
at tt and a forty-fifth at ff_hot, so its DC loop gain was near 70 and 45 where the loop's budget
asks for 300. A block bench of the integrator alone (the loop cell with CH4 held straight, the
sense ties closed and the fold nodes on sources, an AC current between the two plates of Cint)
read 1.03 nS across Cint at tt, 1.67 nS at ff_hot and 0.69 nS at ss_cold. Taking the null
switches out changed nothing, and taking the hold path out changed it by a fifth at ff_hot.

The operating point showed the cause. The NMOS cascodes from CH4 to Cint ran at 52 nA with an
output conductance of 51 nS, and the sinks under them at 67 nS with 0.19 V across them, close to
their saturation voltage. At these currents the kit's devices have an Early voltage of only 2 to
5 V, even 20 um long, so a plain cascode over the sinks left each plate of Cint about 2 nS to
ground. Longer devices helped by a third at most.

Fix: each cascode is regulated by a long NMOS boost device that holds its source, so Cint sees
the sinks through two gains. The same block bench then read 0.018 nS at tt, 0.051 nS at ff_hot
and 0.012 nS at ss_cold with the sample switches open, and 0.002 to 0.026 nS on the hold
capacitor. The first version relaxed with a period near 1 us (below), and the loop bench then
settled from 1.55 mVpp to 0.003 mVpp at tt.

## The boost loop relaxed

Without compensation the boost loops oscillated as a relaxation with a period near 1 us. d1
swung from 0.05 to 0.45 V, the cascode gates fell to ground, and the first 100 us of the loop
bench took 2.3 times as long as with the first cell. The pole at d1 and d2, where the large boost
gates sit, lay below the boost loop's crossing. A 12 x 12 um MIM capacitor from each cascode gate
to ground moved the crossing below that pole. The nodes then stay within a millivolt through the
chopping edges, and the first 100 us of the loop bench took 22.9 s against 36.8 s with the first
cell and 19.6 s without any loop.
