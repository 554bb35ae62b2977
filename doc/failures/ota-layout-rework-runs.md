# ota: reworked layout stops the filter's runs

Case: the `ota` layout of commit 0ff1a41 (tail top devices and resistor halves under their slice, shared channels, 56,170 um2, design review R18 met with source nets of 11.5 to 26.3 fF) passed its own configuration (DRC, LVS, ota_gm) and the block and stability benches at the three corners. With it extracted, the trim bench at tt (`signoff sim signoff/kaupass.toml trim --corner tt`, nine runs, work tree above that commit, 2026-12-25) failed:

- the operating point failed at mismatch samples 3 and 5, after gmin and source stepping ("trouble with node xdut.xcore.xgin.x10.x0.rb", a resistor segment of G_in), with Magic's netlist and with the lumped one alike;
- with the lumped netlist, the step fell to 4e-20 s ("time step too small") at the first edge of a count's frame in the nominal run and in three samples, at a largest step of 20 ns as well as 30 ns. A 1 ns delay in the counter's input bridge or 2 ns edges on the output pins cleared the nominal run, and Magic's netlist or other lumping thresholds cleared sample 1.

The earlier layout of commit 650bbb6, lumped the same way, ran the nine runs to the end at a 20 ns step.

Cause: not found. The reworked cell has the same devices apart from one more lvt dummy and two dummy resistor segments, all on vss, so its operating point differs from the earlier one only in which device takes which mismatch draw. Either the new draws expose a weak operating point of the filter that the earlier draws miss, or the netlist carries something that the block benches do not see. The frame failures depend on event timing that no change to the circuit should move.

Fix: none yet. The filter is signed off with the earlier layout, so the R18 placement and the area gain of the rework are not in the product. The rework stays in the history for the next attempt, which should start from the failing operating point of sample 5.
