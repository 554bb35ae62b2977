# Buffer THD over mismatch at ss_cold

Case: the row `thd_mismatch` draws its six samples at tt, where every sample met -40 dBc. Over eight fixed-seed samples at ss_cold (the project row `thd_mismatch_cold`), the THD deck read -30.15 dBc at code 0 and -30.99 dBc at code 31 in sample 8, and 5 of the 16 runs lay above -40 dBc, against -47.58 and -53.22 dBc with nominal devices (`signoff sim signoff/kaupass.toml thd --corner ss_cold` on the files of 2c1584e, 2026-12-26). The buffer alone, wired as in the top level and driven at node B by a clean 200 mVpp tone, gave the following over its eight samples (`make buffer-mismatch` on 2c1584e):

| corner | THD nominal (dBc) | THD over 8 samples (dBc) | samples above -40 dBc | output offset (mV) |
|---|---|---|---|---|
| ss, 1.62 V, -40 C, passives high | -75.7 | -55.8 to -33.4 | 2 | -8.2 to 16.2 |
| ss, 1.98 V, -40 C, passives high | -83.0 | -61.4 to -38.4 | 1 | -8.2 to 17.3 |
| ss, 1.62 V, -40 C, passives low | -74.3 | -56.0 to -34.3 | 1 | -8.0 to 15.3 |
| tt, 1.62 V, -40 C | -77.0 | -57.4 to -35.5 | 1 | -8.0 to 15.6 |
| tt, 1.98 V, -40 C | -80.8 | -63.4 to -40.4 | 0 | -7.9 to 16.5 |
| tt | -90.4 | -66.8 to -43.2 | 0 | -7.4 to 15.3 |

Almost all of the distortion was second harmonic.

Cause: each DDA pair carries the whole differential swing. The two first-stage load currents differ in a mismatch sample, and the loop must meet that difference with an imbalance of the two pairs. Each pair takes it on its curved transfer, at a slope that changes along the swing, so the difference comes out as a second harmonic in proportion to the mismatch and to the curvature of the pairs. A threshold mismatch of the DDA devices only shifts both transfers and adds no distortion. The loads were lvt PMOS of 4 and 12 um2 at about 15 per volt of gm/I, with about 5 to 8% of current mismatch at one sigma. The bias current is PTAT, so at -40 C the 12 kohm resistors under 6 uA tails gave the pairs their least range.

Each trial below was a private edit of `cells/buffer/buffer.py`, run on the buffer alone through the bench of `runs/buffer_mismatch.toml`. At ss_cold, same eight samples, worst sample:

| change | worst THD (dBc) |
|---|---|
| none | -33.4 |
| four times the area of every first-stage PMOS | -39.1 |
| twice the degeneration resistance | -42.1 |
| twice the tail current, loads twice as wide | -47.7 |

Twice the resistance would double the resistors' noise power and add 60 mV of drop at tt. Twice the current buys the same range for the same 60 mV and leaves the resistor noise as it was, so the tails went to 20 uA. At ff, 1.62 V, 125 C that left the tails 12 mV under their saturation voltage, which wider DDA devices and a twice wider `bn` mirror won back (58 mV above it).

The common-mode controlled share of the load then set most of the remaining mismatch. With 1 pF Miller capacitors and sense pairs of W/L 2/2, over 32 samples at ss_cold (`signoff sim runs/buffer_mismatch.toml buffer_thd --corner ss_cold --samples 32`, each line a private edit but the last, which is 67efa0c and was run there on 2026-12-26), with the buffer's output noise from `benches/buffer.sp` and its ideal 10 uA at tt, and the margins from the stability bench:

| controlled share and its control diode | worst THD (dBc) | rms THD (dBc) | noise (uVrms) | sense pair Vds at ss_cold (V) | common-mode margin at tt, ss_cold, ff_hot (deg) |
|---|---|---|---|---|---|
| standard Vt, W/L 24/1 | -49.2 | -57.2 | 48.0 | 0.29 | 65.0, 66.3, 65.9 |
| standard Vt, W/L 12/2 | -52.1 | -60.2 | 38.3 | 0.17, 55 mV above saturation | 59.9, 62.7, 60.3 |
| lvt, W/L 12/2 | -50.8 | -58.2 | 32.4 | 0.61 | 59.3, 62.6, 62.2 |
| lvt, W/L 18/2 | -51.1 | -58.5 | 33.3 | 0.63 | 56.6, 63.9, 55.0 |

The kit gives standard-Vt PMOS about half the threshold mismatch of lvt (5.9 against 10.9 mV um), but its flicker noise raised the buffer's output noise, and its 1.2 to 1.3 V of Vsg at -40 C left the sense pairs little room. The lvt share of W/L 12/2 sits only 50 to 60 mV above its saturation voltage at ff and 125 C, so the last line was taken, about 0.12 V above it.

Fix (4c742b3): DDA tails of 20 uA under the same 12 kohm, DDA devices of W 16, the `bn` mirror, sense tails and output sinks twice as wide, the controlled load share W/L 18/2 with its control diode 12/2, the fixed share and the ib mirror at L 2, sense pairs at L 2 and 1 pF Miller capacitors. The last two keep both loops near their former unity frequencies. The buffer draws 185 uA at tt against 162.

After the fix the buffer alone reads -81.7 to -51.1 dBc over the eight samples at ss_cold, and every sample of every cold corner and crossing lies below -51 dBc (`make buffer-mismatch` on 67efa0c, doc/runs/buffer-mismatch.md). Through the whole chain, the eight samples at ss_cold read -40.02 dBc at worst (code 0, sample 2). Node B reads -40.3 dBc in that sample (HD2 -44.1, HD3 -43.2 dBc, from a copy of that run's deck that also writes node B), so the row's margin now lies in the core, not the buffer.
