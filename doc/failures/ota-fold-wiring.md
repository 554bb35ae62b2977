# ota layout: fold wiring halved the second pole

Case: on the first extracted `ota` (ideal bias at the bias cell's voltages) the second pole at ss_cold was 23 MHz, where the same bench on the schematic gives 52.6 MHz. foldp carried 106 fF of wiring and foldn 113 fF. With the fold wiring taken out of the extracted netlist the pole came back to 53 MHz.

Cause: the fold devices of the slices were spread over the whole input row, about 250 um, so each fold net ran a full-width metal3 track in two channels and a spine to the far edge. Tracks were sorted by name, which put foldn beside foldp and every twin beside its twin.

Fix: the fold devices of all slices sit together at the centre of the input row, each slice's P and N devices mirrored about it, and the pfet fold group is centred above them. Spines are metal4 near the middle of each net's straps. The fold and main gate nets take the channel edge next to their row with a free track beside them, and twin nets go to opposite halves of a channel. The fold nets now carry about 30 and 50 fF, and the pole at ss_cold is 41 MHz.
