# Crossings

The sign-off judges the filter at three corners. The specification's ranges also allow the crossings below, where the process moves one way and the supply, temperature or passives the other. Each block's shortest bench ran once at each of them, outside CI, with `ota` and `capbank` extracted as in the sign-off. The trim bench runs at the four crossings at 27 C, where it trims each part by the tester procedure and then measures the same part at 27, -40 and 125 C, so it covers the crossings' own temperatures too.

| crossing | process | supply (V) | res and cap | temperatures (C) |
|---|---|---|---|---|
| slow and cold, passives high | ss | 1.62 | high | -40, 27 |
| fast and hot at low supply, passives low | ff | 1.62 | low | 125, 27 |
| passives against transistors | ss | 1.62 | low | -40, 27 |
| passives against transistors | ff | 1.98 | high | 125, 27 |

The fast and hot crossing at 27 C is the case of design review R12, and the ff, 1.98 V, 125 C crossing is the case of R13.

## Command

    make crossings CROSSING_JOBS=3

The target runs `signoff sim runs/crossings.toml BENCH --corner C` for the trim bench at the four crossings at 27 C, the THD deck at ff, 1.62 V, res and cap low, 125 C, and the benches ota, startup, stability, comparator and buffer at the eight corners of runs/crossings.toml, and leaves one log each in build/crossings/.

The trim, THD, stability, comparator and buffer figures below are from `make crossings CROSSING_BENCHES="stability comparator buffer" CROSSING_JOBS=6` on commit 67efa0c on 2026-12-26, in a clean clone, after the buffer change of 4c742b3 (doc/failures/buffer-mismatch-cold.md). Its 29 runs took 23 min 28 s and every run finished; the buffer runs miss only their stretch row of GBW. The stability bench breaks the core common-mode loops at the DDA sense gates (doc/failures/core-cm-margin-wrap.md).

The `ota` and start-up figures are older, since neither bench holds the buffer. The `ota` runs ran on commit 8126805 on 2026-12-25. The eight start-up runs ran on commit e9825dc on 2026-12-25, by `make crossings CROSSING_BENCHES=startup`, after the fix of doc/failures/startup-deck-stall.md.

## Results

Trim bench, trimmed at 27 C and measured with that code at each temperature:

| crossing at 27 C | code | check count | temperature (C) | f3db (kHz) | Q | fz (kHz) | 500 kHz (dB) | noise (uVrms) | pole error (%) | ring growth | node A CM (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, res and cap high | 28 | 1391 | 27 | 98.77 | 0.798 | 501.1 | 63.9 | 71.8 | 0.26 | 1.16 | 4.7 |
| | | | -40 | 100.63 | 0.798 | 510.5 | 56.1 | 63.0 | 0.14 | 1.16 | -7.5 |
| | | | 125 | 94.01 | 0.797 | 477.0 | 50.2 | 84.9 | 0.18 | 1.11 | 21.9 |
| ff, 1.62 V, res and cap low | 5 | 1377 | 27 | 100.00 | 0.801 | 507.1 | 60.1 | 82.3 | 0.46 | 1.35 | 10.0 |
| | | | -40 | 102.58 | 0.802 | 520.8 | 50.9 | 72.2 | 0.43 | 1.36 | -2.5 |
| | | | 125 | 94.70 | 0.798 | 481.1 | 52.1 | 96.4 | 0.28 | 1.13 | 29.5 |
| ss, 1.62 V, res and cap low | 4 | 1382 | 27 | 99.75 | 0.801 | 505.9 | 61.8 | 79.7 | 0.34 | 1.38 | 8.4 |
| | | | -40 | 101.70 | 0.801 | 516.2 | 53.0 | 69.9 | 0.29 | 1.39 | -5.0 |
| | | | 125 | 94.92 | 0.800 | 482.0 | 52.6 | 93.9 | 0.35 | 1.25 | 26.7 |
| ff, 1.98 V, res and cap high | 28 | 1387 | 27 | 99.09 | 0.799 | 502.3 | 63.1 | 75.2 | 0.29 | 1.15 | 6.7 |
| | | | -40 | 101.94 | 0.799 | 516.9 | 52.3 | 66.5 | 0.38 | 1.16 | -3.1 |
| | | | 125 | 93.53 | 0.798 | 474.1 | 49.3 | 88.0 | 0.26 | 1.13 | 21.6 |

Node A CM is the common mode of node A against vcm at the AC deck's operating point; node B reads within 0.2 mV of it.

THD deck at ff, 1.62 V, res and cap low, 125 C (design review R20), from the ADC's held samples at 200 mVpp:

| code | THD (dBc) | held samples (mVpp) | node A CM (mV) |
|---|---|---|---|
| 0 | -61.4 | 198.6 | 24.9 |
| 31 | -65.4 | 197.8 | 33.7 |

At this crossing the PMOS cascode has the least headroom, and the output swings on top of it. At 200 mVpp the THD row of -40 dBc is met with more than 20 dB to spare at both codes.

Block bench of `ota` (code 14 unless named):

| crossing | Gm (uS) | code law (%) | p2 (MHz) | excess phase (deg) | DC gain (dB) | HD3, code 0 (dBc) | output CM (mV) | swap lag, code 31 (ns) |
|---|---|---|---|---|---|---|---|---|
| ss_high_1v62_m40 | 6.26 | 0.91 | 41.4 | -0.092 | 66.0 | -47.6 | -11.7 | 3.79 |
| ss_high_1v62_27 | 6.12 | 0.38 | 43.3 | -0.109 | 66.2 | -51.9 | 2.5 | 2.01 |
| ff_low_1v62_125 | 7.46 | 0.67 | 60.2 | -0.111 | 52.4 | -58.8 | 30.0 | 0.62 |
| ff_low_1v62_27 | 7.87 | 0.23 | 63.8 | -0.092 | 64.6 | -55.1 | 10.0 | 0.63 |
| ss_low_1v62_m40 | 8.26 | 0.85 | 50.5 | -0.066 | 66.9 | -47.4 | -7.9 | 3.84 |
| ss_low_1v62_27 | 8.09 | 0.33 | 52.8 | -0.081 | 66.5 | -51.6 | 6.2 | 2.03 |
| ff_high_1v98_125 | 5.78 | 0.64 | 54.1 | -0.122 | 65.5 | -60.0 | 25.5 | 0.36 |
| ff_high_1v98_27 | 6.13 | 0.25 | 58.2 | -0.115 | 66.7 | -57.1 | 7.7 | 0.32 |

Bias start-up, stability, comparator and buffer:

| crossing | beta-multiplier current, 10 us / 1 ms ramp (uA) | buffer PM DM / CM (deg) | core CM PM (deg) | comparator frequency (kHz) / threshold (mV) | buffer GBW (MHz) / settling (ns) |
|---|---|---|---|---|---|
| ss_high_1v62_m40 | 2.86 / 2.86 | 76.2 / 63.9 | 70.3 | 92.73 / 0.89 | 5.59 / 132 |
| ss_high_1v62_27 | 3.40 / 3.40 | 76.0 / 62.5 | 67.6 | 92.72 / 1.02 | 5.30 / 137 |
| ff_low_1v62_125 | 5.39 / 5.39 | 74.5 / 57.8 | 63.4 | 92.73 / 2.19 | 6.86 / 96 |
| ff_low_1v62_27 | 4.43 / 4.43 | 72.7 / 51.8 | 63.6 | 92.73 / 1.35 | 7.76 / 118 |
| ss_low_1v62_m40 | 3.85 / 3.85 | 74.4 / 59.6 | 68.7 | 92.74 / 0.89 | 8.56 / 84 |
| ss_low_1v62_27 | 4.55 / 4.55 | 73.6 / 59.3 | 66.1 | 92.73 / 1.01 | 8.10 / 84 |
| ff_high_1v98_125 | 4.28 / 4.28 | 78.5 / 60.6 | 63.4 | 92.73 / 1.99 | 4.59 / 151 |
| ff_high_1v98_27 | 3.55 / 3.55 | 76.8 / 57.4 | 64.6 | 92.73 / 1.44 | 5.23 / 133 |

## What the figures show

- The trim holds f3db within 98.77 to 100.00 kHz at 27 C at every crossing, and within 93.5 to 102.6 kHz at -40 and 125 C with the same code, inside the drift limits of 85 to 115 kHz and the stretch of 92 to 108 kHz. The pole error stays under 0.5%.
- The test-mode ring grows by 1.11 to 1.39 times over the count at every crossing and temperature, inside the 1 to 1.5 of design review R2. The growth is largest with res and cap low at 27 and -40 C.
- R12 is mended: at ff, 1.62 V, res and cap low, 27 C the check count at code 5 reads 1377, where the first circuit read nine periods (1568), and the pole error is 0.46% against 10.6%.
- R13 is mended: at ff, 1.98 V, 125 C, res and cap high the fit gives fp 86.9 kHz, Q 0.798 and fz 474 kHz.
- At ss, 1.62 V, res and cap high the AC and noise deck first failed at both temperatures: its operating point was not found (doc/failures/small-signal-operating-point.md). The sign-off's ss_cold corner is the same crossing at -40 C and failed the same way in a CI run. The deck now settles its operating point by 100 us of transient at full supply, and every other deck of the filter that starts from an operating point does the same.
- The `ota` DC gain is 52.4 dB at ff, 1.62 V, 125 C, against the 60 dB of its row, with the output common mode 30 mV above vcm. The cause is the folded cascode's headroom at 1.62 V and 125 C: the PMOS cascode has 48 mV above its saturation voltage and the sink stack 60 mV. Rebalancing the cascode biases reached 58.5 dB at best (doc/failures/ota-gain-low-supply-hot.md). The row is on the pending list.
- The bias start-up bench first did not finish its 1.05 ms transient within signoff's 30 minutes at either fast crossing at 27 C. Its steps fell to tens of picoseconds while a supply was below about 0.35 V, cut by Newton's 1 uV node tolerance (doc/failures/startup-deck-stall.md). With the deck's tolerance at 100 uV the start-up runs at all eight crossings were run again, and the beta-multiplier starts at each of them.
- The core common-mode loops, broken at the DDA sense gates, keep 63.4 to 70.3 degrees at every crossing, and the buffer's loops at least 72.7 and 51.8 degrees, the common-mode loop least at ff, 1.62 V, 27 C.
- The swap lag at code 31 reaches 3.8 ns at the slow and cold crossings, against the 3 ns that the swap was sized for. No row holds it.
- The buffer's GBW is 4.6 to 8.6 MHz against the plan's 10 MHz target (a stretch row of this configuration only), and its settling stays within 151 ns.
- The comparator squares the ring at its own frequency everywhere, with a trip point of 0.9 to 2.2 mV.

The rows missed here that the specification does not set at these corners are the project's own. Those that stay open are on signoff/pending.
