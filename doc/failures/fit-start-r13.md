# Biquad fit found no stable start at ff, 1.98 V, 125 C, res and cap high

At the crossing of fast transistors with high passives (ff, 1.98 V, 125 C, res and cap high, code chosen at 27 C), `fit_biquad` raised "fitted response has no stable fit from either start" and the trim bench exited (kaupass design review, R13). The response itself is ordinary.

We reproduced it with the AC deck of the trim bench alone (`small_signal` of benches/trim.py, run through a private configuration at that corner, codes 0, 8, 16 and 24 to 31) with the cells of commit 14bd680. Code 26 gives -0.05 dB at 1 kHz, -3.78 dB at 100 kHz, -48.7 dB at 502 kHz, -30.2 dB at 2 MHz and an f3db of 94.01 kHz. The old fit failed on code 26 only, with the Levy start at a1 = -13.9 and the read start at a0 = -7525.

## Cause

The notch falls within 0.05% of the grid point at 474.11 kHz, where |H| is -70.1 dB. With the error weighted by 1/|H| that one point outweighs the passband by some 3000 times, and both starts went wrong:

- The Levy solve is linear in the denominator, so the heavy point pulled it into a right-half-plane pole pair (as in doc/failures/fit-negative-q.md).
- The read start took the frequency whose phase lay closest to -90 degrees over the whole band, not the first crossing. On the notch point itself the phase reads -89.0 degrees, so the start put the poles at 474 kHz.

From any start between 80 and 92 kHz the refine lands on the same stable minimum, so the data was never the problem. The failure depends on where the notch falls against the grid. With the `ota` schematic whose degeneration resistors are cut into 40 um segments, the notch of code 26 moves by 0.2% and the old fit passes there again (fp 86.50 kHz, Q 0.825).

The same runs showed a bias in the model. A pure biquad cannot follow the buffer's pole near 4.3 MHz or the finite notch depth, so it had a residual of 0.04 to 0.09 and read fp 1.0 to 1.6% low with Q of 0.82 to 0.83. A model with one extra real pole and a finite zero Q fits the same data to a residual of 0.0011 to 0.0028 with Q of 0.796 to 0.799 and the extra pole at 4.3 to 7.1 MHz. The buffer sits outside the biquad's loop, so this pole does not move the ring.

## Fix

`fit_biquad` now fits H(s) = k (s^2 + s wz/Qz + wz^2) / ((s^2 + s wp/Q + wp^2)(1 + s/wx)):

- wp^2, wp/Q and wz^2 enter through logarithms and 1/wx through a square. Only stable poles and a notch pair can be described, so a refine cannot walk into the mirrored basin. Qz may be negative (zeros in the right half plane).
- Every start of a fixed grid is refined: fp at 0.5 to 2 times the first -90 degree phase crossing, Q of 0.5, 1, 2 and 4, the notch at the smallest |H|. The lowest cost wins.
- A fit whose rms relative error exceeds 0.2 raises. The mirrored data of the tests gives 0.44 to 0.65.

The first two rows below use the cells of commit 14bd680, the last three the segmented `ota` schematic.

| data | old fp (kHz), Q | new fp (kHz), Q | new residual |
|---|---|---|---|
| ff, 1.98 V, 125 C, high, code 26 | no fit | 87.47, 0.797 | 0.0025 |
| same, code 25 / 27 | 84.66 / 87.63 | 85.96 / 88.93 | 0.0025 |
| tt, 27 C, code 13 | 91.08, 0.825 | 92.17, 0.798 | 0.0018 |
| ss, 1.62 V, 27 C, high, code 27 | 92.55, 0.824 | 93.86, 0.796 | 0.0028 |
| ff, 1.98 V, 27 C, low, code 2 | 90.81, 0.823 | 91.69, 0.799 | 0.0011 |

The new fp is 1.0 to 1.4% higher at the three corners. Earlier runs counted the ring 0.7 to 1.4% above the old fp, so the pole_error figures are expected to fall. The counts at those corners were not rerun with the new fit here.

tests/cases/fit.json holds the R13 shape typed in on the bench's grid (fp 87.5 kHz, Q 0.796, fz 474.35 kHz, zero Q 110, two poles at 8.66 MHz). The old fit fails on it, because its notch sits next to a grid point, and the new one recovers fp within 0.12% in both output signs and with the notch moved over 440 to 520 kHz. The same shapes with mirrored poles must raise.
