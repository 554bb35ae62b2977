# ota DC gain at ff, 1.62 V, 125 C

At the crossing ff, 1.62 V, res and cap low, 125 C, the `ota` block bench gave a DC gain of 52.4 dB into the floating 6 pF load, against the 60 dB of the project's row (make crossings on 8126805, doc/runs/crossings.md). Every other crossing and corner gives 64.4 dB or more.

## Cause

The operating point of the bench's closed copy, at that crossing with the schematic `ota` (52.43 dB, the same as extracted), shows the headroom of the folded cascode at 1.62 V and 125 C. The output sits at 0.839 V and the fold node at 0.998 V. `cp` comes from a long diode (1/8 um) that puts it 1.0 V below vdd, so the PMOS cascode MP has 0.159 V across it, 48 mV above its saturation voltage, with gm/gds of 9, while the fold source MF keeps 0.224 V to spare. On the other side the top device of the sink stack has 0.374 V against a saturation voltage of 0.313 V (60 mV), and the NMOS cascode 138 mV.

## Attempts

1. Rebalancing the two cascode biases in a copy of the bias cell: the `cp` diode 1.25 to 3 um wide instead of 1 um, and the `cn` diode 16 to 20 um long. The best, 1.5 um and 20 um, gives 58.5 dB at the crossing (MP 148 mV, MF 132 mV, the NMOS cascode 78 mV and the sink 115 mV above saturation), short of 60 dB, and costs 2.0 dB at tt (66.8 to 64.8 dB) and 2.6 dB at ss_cold (66.0 to 63.4 dB). The margins of all four devices are then 80 to 150 mV, so no bias setting alone reaches 60 dB there; the stacks themselves (three long sink devices with a 0.31 V saturation voltage at 125 C) take the headroom. Not taken. These were ngspice runs of copies of the bench's deck outside signoff, on the tree of 3fffc08.

2. Lowering the current density of the fold sources: MF 21.1 um wide instead of 10.7 um at L = 8, the fold reference MPB in `bias` 16 um instead of 8 um and MLP and MTP twice as wide, so that every branch keeps its current, with the `cp` diode 1.75 um wide to hand the freed headroom to MP. MF is 1.32 times MPB rather than 1.34, because the diode sits lower at this density and the full ratio raised the output common mode by about 12 mV. The bench at the crossing gave 62.0 dB (MF 200 mV and MP 178 mV above saturation). The gain falls by 0.6 dB at tt (66.8 to 66.2 dB) and by 1.4 dB at ss_cold (66.0 to 64.6 dB) and rises by 2.2 dB at ff_hot (64.4 to 66.6 dB). At ss_cold, however, HD3 goes from -47.5 to -46.5 dBc and the code law from 0.89% to 1.06%, both past their rows. The wider `cp` diode lifts the fold node there by 70 mV, which leaves the fold sources 140 mV above saturation and compresses Gm at the high codes, and the wider fold sources alone already cost 0.7 dB of HD3. Not taken.

3. A new `cp` diode on a milder fold density: the long lvt diode (1 by 8 um) replaced by a regular-Vt pfet_01v8 diode of 6 by 1 um in moderate inversion, and the fold sources, MPB, MLP and MTP 1.75 times wider instead of twice (MF 18.5 um, MPB 14 um, MLP 6.3 um, MTP 2.1 um). The Vsg of the regular-Vt diode falls with temperature nearly as fast as that of MP, so the fold node moves 0.14 V between ss_cold and the crossing, where the lvt diode let it move 0.28 V. It sits 50 mV lower at ss_cold (1.23 V), which keeps the code law there, and 90 mV higher at the crossing (1.09 V). The bench at the crossing gave 60.8 dB (MF 214 mV and MP 145 mV above saturation, MP gm/gds 27), and every ota row is met at the crossing and at the three sign-off corners. The gain rises at tt (66.8 to 67.5 dB), ss_cold (66.0 to 67.3 dB) and ff_hot (64.4 to 66.3 dB). The costs are p2, which falls by 3.8 MHz at tt, 2.7 MHz at ss_cold and 4.9 MHz at ff_hot, HD3 at ss_cold (-47.5 to -47.1 dBc), and up to 1.2 uV of integrated noise. With the fold sources twice as wide, HD3 at ss_cold stayed at -46.98 dBc, which is why the density is lowered by 1.75 only. The closed copy alone gave 65.2 dB or more at the other seven crossings. Not in the tree yet, because the drawn cell must follow (see below).

Attempts 2 and 3 were `signoff sim runs/crossings.toml ota --corner ff_low_1v62_125 --schematic` and `signoff sim signoff/kaupass.toml ota --corner C --schematic` runs (C being tt, ss_cold and ff_hot) on scratch copies of the tree at commit f815f49. The rows of f815f49 in the table come from the same commands on an unchanged copy. The split of the causes in attempt 2, the twice-as-wide variant of attempt 3, the other crossings and the sink and cascode figures below are from ngspice runs of copies of the bench's deck on the same tree.

| corner | tree | gain_db | p2_mhz | excess_phase_deg | hd3_dbc | gm_code_err_pct | vn_int_uv | idd_ua | ocm_err_mv |
|---|---|---|---|---|---|---|---|---|---|
| ff_low_1v62_125 | f815f49 | 52.43 | 72.4 | -0.037 | -58.40 | 0.68 | 56.07 | 14.38 | 29.5 |
| ff_low_1v62_125 | attempt 2 | 62.02 | 66.9 | -0.027 | -58.15 | 0.51 | 57.59 | 14.16 | 26.1 |
| ff_low_1v62_125 | attempt 3 | 60.84 | 68.2 | -0.030 | -58.19 | 0.54 | 57.28 | 14.20 | 27.0 |
| tt | f815f49 | 66.84 | 68.8 | -0.015 | -54.46 | 0.25 | 50.21 | 10.17 | 5.8 |
| tt | attempt 2 | 66.24 | 62.7 | -0.003 | -54.04 | 0.31 | 51.45 | 9.97 | 5.5 |
| tt | attempt 3 | 67.51 | 65.0 | -0.008 | -54.23 | 0.34 | 51.38 | 10.01 | 8.1 |
| ss_cold | f815f49 | 65.99 | 53.1 | -0.033 | -47.53 | 0.89 | 45.65 | 6.79 | -12.6 |
| ss_cold | attempt 2 | 64.55 | 48.2 | -0.016 | -46.50 | 1.06 | 46.69 | 6.63 | -11.9 |
| ss_cold | attempt 3 | 67.31 | 50.4 | -0.025 | -47.10 | 0.94 | 46.87 | 6.68 | -7.8 |
| ff_hot | f815f49 | 64.38 | 74.6 | 0.001 | -59.38 | 0.69 | 56.41 | 15.38 | 27.9 |
| ff_hot | attempt 2 | 66.58 | 68.6 | 0.010 | -59.13 | 0.47 | 57.86 | 15.13 | 25.6 |
| ff_hot | attempt 3 | 66.35 | 69.8 | 0.008 | -59.27 | 0.50 | 57.50 | 15.17 | 25.3 |

## Attempt 3 drawn

The layout then took attempt 3 on a scratch copy of commit 726806d: the widths of MF, MLP and MTP in the pmos row of `ota.tcl` (18.5, 6.3 and 2.1 um), with the `bias` changes of attempt 3. `signoff run signoff/ota.toml` ended in SIGNOFF PASS (DRC clean, LVS matched, 75,016 um2). The `ota` bench on the extracted cell (`signoff sim signoff/kaupass.toml ota --corner C` and `signoff sim runs/crossings.toml ota --corner ff_low_1v62_125`) gave:

| corner | gain_db | p2_mhz | excess_phase_deg | hd3_dbc | gm_code_err_pct | vn_int_uv |
|---|---|---|---|---|---|---|
| ff_low_1v62_125 | 60.82 | 57.1 | -0.100 | -58.58 | 0.53 | 57.29 |
| tt | 67.51 | 54.2 | -0.076 | -54.23 | 0.34 | 51.39 |
| ss_cold | 67.32 | **39.56** | -0.079 | -47.15 | 0.96 | 46.87 |
| ff_hot | 66.35 | 62.4 | -0.066 | -59.64 | 0.50 | 57.51 |

The second pole at ss_cold misses its 40 MHz row by 0.44 MHz, so the drawn attempt 3 was not taken. Every other row is met. Splitting each fold source into two fingers with the drain in the middle, to halve its drain junction, made it worse: p2 at ss_cold 39.21 MHz and HD3 -46.61 dBc. The finger of 9.25 um falls in another lvt model bin, which moved the fold current and the output common mode by 8 mV.

The row stays on the pending list with its best figure of 60.8 dB, drawn, at the cost of the second pole at ss_cold. What is left is the fold node's capacitance. The second pole falls with it, so about 1.1% less capacitance on the fold nodes would give back the 0.44 MHz, and their wiring alone carries 29 and 31 fF in the extracted cell. HD3 at ss_cold keeps only 0.15 dB, and the noise and the code law move, so a layout that takes the change needs the whole sign-off and the crossings again. The sink stack is no way to more gain. At the crossing, sinks 6 um wide gave 53.0 dB and a stack of two 16 um devices 52.8 dB, because the PMOS side (MP at gm/gds 9) sets the output resistance. A longer PMOS cascode (15 by 1.5 um, with a 1.5 um `cp` diode) gave 61 dB at the crossing, but its gate capacitance took p2 at ff_hot down by 20 MHz and the code law at ss_cold up to 1.6%.
