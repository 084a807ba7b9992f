# Model bench lost a figure in ngspice's notes

With the loop cell inside vouchop_amp, the model bench stopped at ff_hot with "loop.sp printed no
loop_re". The operating point of the AC run needed gmin stepping, and ngspice wrote its note on
stderr into the same log as the echoed figures, so the line read "looNote: Starting dynamic gmin
stepping" and the figure's name was split.

The bench now writes stdout and stderr of each deck to NAME.log and NAME.err, reads the figures
from the first and looks for errors in both. The same run then gave every figure at ff_hot.
