# The closed loop had a second stable state

A .op of the closed loop at ss_cold found the outputs at 50 mV and the OTA inputs at 0.36 V, with
the input pair cut off (loop bench at ss_cold, before the fix).

The pseudo-resistors carry the output level to the OTA inputs. With the pair off, all of the fold
current flows into o1. A CMFB whose sink diode carried I(y) could pull at most twice the nominal
sink current, 17 uA, against 19 uA, so the state held. The calibration tie avoids it at power-up,
but the state could still be reached after a large upset.

The sink diode now carries 2 I(y) - I(x), up to 20 uA of the CMFB's own current, and the sinks
reach 35 uA. They outpull the fold sources, and the state no longer exists.
