# Pole error of one mismatch sample on the drawn core

Case: with both cells extracted, mismatch sample 6 at tt trims to code 16 and counts 1372, a ring of 93.29 kHz, where the AC of the same run fits a pole of 89.53 kHz, a pole error of 4.21% against the 2% row. Its f3db is 96.84 kHz, the lowest of the six samples, while the other five have pole errors of 0.23 to 0.45%. The same figures came from two runs of `signoff sim signoff/kaupass.toml trim --corner tt`, on the work tree above 650bbb6 and on 8126805. On the schematic the six samples stayed under 1.33%, but the extracted `ota` has its devices in another order, so each sample is another draw.

Against the nominal run at code 15 (count 1383, pole 92.17 kHz), the sample's test-mode ring is about 1.5% slower and its normal-mode pole about 5% slower. Whatever the draw does, it acts in normal mode and much less in test mode, where the main slices of G_d are parked and only its test slice drives node B.

Cause: not found. The operating point of this draw has not been compared with the nominal one, so a shifted bias or a common-mode loop near a limit in normal mode is not ruled out.

Fix: none yet. The row `pole_error_mismatch` is on the pending list with this figure.
