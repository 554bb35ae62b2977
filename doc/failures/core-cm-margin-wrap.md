# Core common-mode margin folded into 0 to 360 degrees

Case: the stability deck folded the margins of the core common-mode loops into 0 to 360 degrees, so a loop with -200 degrees at unity gain would have read 340 and met its 45-degree row (design review R23). With the fold removed and the loop gain unwrapped from 1 kHz, every core loop at every corner failed: the derived loop gain had a phase of +10 to +145 degrees at 1 kHz, and the margins came out 419 to 429 degrees, the folded figures plus 360.

Cause: the deck drove the vcm pins of the two cells that drive a node, the DDA's reference input, and took T = H/(1-H) from the node's common-mode response H. That holds only where the reference path matches the sense path. In the `ota` the sense devices (MDA1, MDA2) have their drains on vdd and the reference devices (MDB1, MDB2) on cmd, so at 1 kHz H read 0.996 to 1.003 with a phase lead, and 1 - H was set by the mismatch, not by the loop. Near unity gain the error was small, which is why the folded figures looked plausible. A second fault lay in the bench: node B's feed-in side returned to vcm through 5 kohm, so node B reached the DDA reference gates through CX and the divider that makes vcm, which added a right-half-plane pole to its opened loop. On the chip the inputs come from the source at vdd/2.

Fix:
- The stability bench is a command bench (`benches/stability.py`). It writes a copy of the `ota` subcircuit from the run's netlist, extracted or schematic, with the gates of the two DDA sense devices on ports of their own, and fails unless exactly one device sits on each output.
- Each core loop is broken at the sense gates of both cells that drive the node, in common mode, and measured by a series voltage injection and a shunt current injection. T comes from Middlebrook's double-injection formula (`loop.double_injection`), which holds for any impedance on either side of the break.
- The phase is never folded. It must be near 0 at 10 Hz for the core loops, since node A's dominant pole lies near 1 kHz at code 0 (-39 degrees there at tt), and at 1 kHz for the buffer loops. A gain that falls through unity with the phase above 0 also fails.
- The feed-in side returns through 5 kohm to a vdd/2 source of its own.

With the extracted `ota` the worst core margin is 65.6, 70.3 and 61.9 degrees at tt, ss_cold and ff_hot, all on node A at code 31, against the folded 61.0, 64.4 and 58.7 (`signoff sim signoff/kaupass.toml stability` at each corner, on the tree of a5d0e7a). Voltage injection alone differs from the double injection by about 0.5 degrees, since the sense gates load the node very little.

Not solved: with every cell from its schematic (`--schematic`) node A at code 31 reads 40.5 degrees at 12.5 MHz at tt, under the 45-degree row. The sign-off simulates the extracted `ota`, which reads 65.6 degrees there; the difference between the schematic's estimated wire loads and the extraction on the fold and output nets has not been traced.
