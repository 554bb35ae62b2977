# ota: second pole lost with the source nets

Case: once the tail top devices and the resistor ends were moved beside their pairs (R18), the extracted `ota` gave p2_mhz = 39.8 at ss_cold in `benches/ota_layout.sp`, against 41.3 MHz on the old layout and the 40 MHz row. The fold nets were 27 and 30 fF, below the old 29 and 31 fF, and the main gate nets were lighter too.

Cause: with only the fold and main gate wiring kept in the extracted netlist, both layouts gave the same 37.2 MHz. The old layout got the rest back from its source wiring (27 to 59 fF), whose lead on Gm near 40 MHz is the one that R18 removes at 92.7 kHz, and from stray coupling of the input and source nets into the sink nodes. The gate to drain coupling of the input devices, about 5 fF on each fold net, injects a current of the opposite sign to the devices' own and puts a right half plane zero on Gm.

Fix: `gp` and `gn` each run 60 um beside `sinkp` and `sinkn` in the channel under the core row, 6.2 fF each, which feeds each gate into the output that its input devices do not drive. A 2 fF capacitor from each gate to the fold net of the other side, added to the extracted netlist, gave only 0.3 MHz, because it also loads the fold node. `signoff sim signoff/kaupass.toml ota` now gives a second pole of 42.1 MHz at ss_cold, 57.6 at tt and 66.2 at ff_hot on commit 1e8f400.

This fix belongs to the reworked layout of commit 0ff1a41, which the product does not use (doc/failures/ota-layout-rework-runs.md). The layout in use keeps its second pole at 41.4 MHz at ss_cold on the lumped netlist (`.ci/run` on a67bf94).
