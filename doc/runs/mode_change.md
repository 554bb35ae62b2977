# Test-mode edge

When tm rises, the damping OTA G_d keeps every branch current. Its main slices park their gates at vcm and only its small test slice is crossed by `swap`, so the fold and sink currents that meet at node B do not change. This run checks that on the whole top cell: node B's common mode and the two common-mode loops that hold it must stay where they were across both tm edges, and the ring must start from the kick and grow slowly.

## Bench

`benches/mode_change.sp` runs the top cell `kaupass` on its own from power-up:

- supply ramp from 0 to vdd in 10 us, code pins ramped with it, rst_n released at 12 us
- input through 10 kohm per side from a vdd/2 source
- ADC sampling network of `benches/adc_load.spice` on both outputs, held in track
- clk and start held low, so the counter stays idle
- tm raised at 40 us and lowered at 150 us, with 2 ns edges
- differential kick of 10 mV at the source from 50 to 55 us
- transient to 200 us, 50 ns largest step

The code is a parameter, run at 0 and 31. Every measure is checked before any figure is printed.

| figure | definition |
|---|---|
| nodeb_cm_before_mv | (v(nodep)+v(noden))/2 - v(vcm), mean over 35 to 40 us |
| nodeb_cm_edge_mv | the same, largest deviation from zero from 40 to 50 us, with its sign |
| nodeb_cm_count_mv | the same, from 55 to 150 us (kick end to tm falling) |
| nodeb_cm_fall_mv | the same, from 150 to 200 us |
| gd_cmd_before_v, gd_cmd_after_v | v(xdut.xcore.xgd.cmd), mean over 35 to 40 us and over 45 to 50 us |
| gd_cmd_swing_mv | its peak-to-peak from 35 to 200 us |
| fwd_cmd_* | the same for xgfwd |
| ring_60_mv, ring_140_mv | half the peak-to-peak of v(nodep)-v(noden) over 58 to 80 us and 128 to 150 us |
| ring_growth | ring_140_mv / ring_60_mv |

## Command

    make mode-change

The target builds the netlists and the counter, then runs `signoff sim runs/mode_change.toml mode_change --corner C` for tt, ss_cold and ff_hot. runs/mode_change.toml holds the three corners of the limits file, the `[library]` of `signoff/kaupass.toml`, this bench, and two rows that hold nodeb_cm_edge_mv and nodeb_cm_count_mv within 100 mV of vcm at codes 0 and 31. It lies outside signoff/, so CI does not run it.

The figures below come from one run of that target on commit a5d0e7a on 2026-12-25, in a clean checkout of that commit, with `ota` and `capbank` extracted as in the sign-off (the run's netlist holds Magic's 381 capacitors in `ota` and 20 in `capbank`) and the other cells from their schematics. The three corners took 2 min 47 s in all, beside other simulations. Both rows were met at every corner and code, and no measure failed.

## Results

tt, 1.8 V, 27 C

| figure | code 0 | code 31 |
|---|---|---|
| nodeb_cm_before_mv | 7.7 | 4.5 |
| nodeb_cm_edge_mv | 9.3 | 7.7 |
| nodeb_cm_count_mv | 8.0 | 4.1 |
| nodeb_cm_fall_mv | 15.5 | 11.4 |
| gd_cmd_before_v / after | 1.2623 / 1.2623 | 1.2058 / 1.1989 |
| gd_cmd_swing_mv | 17.1 | 14.9 |
| fwd_cmd_before_v / after | 1.2623 / 1.2623 | 1.2058 / 1.1989 |
| fwd_cmd_swing_mv | 5.5 | 13.2 |
| ring_60_mv | 16.8 | 19.1 |
| ring_140_mv | 21.4 | 22.8 |
| ring_growth | 1.27 | 1.20 |

ss_cold, 1.62 V, -40 C, res and cap high

| figure | code 0 | code 31 |
|---|---|---|
| nodeb_cm_before_mv | -5.2 | -9.6 |
| nodeb_cm_edge_mv | -8.3 | -13.8 |
| nodeb_cm_count_mv | -5.2 | -13.4 |
| nodeb_cm_fall_mv | -5.5 | -13.5 |
| gd_cmd_before_v / after | 0.9046 / 0.9044 | 0.8794 / 0.8603 |
| gd_cmd_swing_mv | 14.6 | 51.9 |
| fwd_cmd_before_v / after | 0.9046 / 0.9044 | 0.8794 / 0.8603 |
| fwd_cmd_swing_mv | 4.4 | 49.3 |
| ring_60_mv | 13.9 | 18.6 |
| ring_140_mv | 16.3 | 21.2 |
| ring_growth | 1.17 | 1.14 |

ff_hot, 1.98 V, 125 C, res and cap low

| figure | code 0 | code 31 |
|---|---|---|
| nodeb_cm_before_mv | 24.5 | 25.0 |
| nodeb_cm_edge_mv | 25.6 | 29.3 |
| nodeb_cm_count_mv | 24.7 | 24.9 |
| nodeb_cm_fall_mv | 32.1 | 31.2 |
| gd_cmd_before_v / after | 1.6547 / 1.6547 | 1.5762 / 1.5733 |
| gd_cmd_swing_mv | 19.5 | 13.6 |
| fwd_cmd_before_v / after | 1.6547 / 1.6547 | 1.5762 / 1.5733 |
| fwd_cmd_swing_mv | 6.2 | 9.8 |
| ring_60_mv | 19.6 | 13.0 |
| ring_140_mv | 26.2 | 15.8 |
| ring_growth | 1.33 | 1.22 |

ring_140_mv and ring_growth are not in the lines that `signoff sim` prints. They are computed here from the ring_late and ring_early measures that it does print.

## What the figures show

- At code 0, node B's common mode does not move with the mode. Through the count window it stays within 0.3 mV of its value before tm rose, at every corner. At code 31 it stays within 0.5 mV at tt and ff_hot, but moves by 3.8 mV at ss_cold (-9.6 to -13.4 mV).
- The largest deviation near each tm edge is a glitch of 1.1 to 4.3 mV beyond the resting value on the rising edge and up to 7.5 mV on the falling edge. The common mode is nowhere near a rail.
- At code 0 the control voltages of the two common-mode loops at node B (cmd of G_d and of G_fwd) move by at most 0.2 mV across the rising edge. At code 31 they step down by 6.9 mV at tt, 19.1 mV at ss_cold and 2.9 mV at ff_hot, so in test mode the loops correct a change in the branch currents at node B when every slice is on. The rows hold with more than 70 mV to spare. Both cmd nodes rest at the same voltage, because both DDAs sense node B against the same vcm, but with the drawn `ota` their swings over the run differ (for example 17.1 and 5.5 mV at tt, code 0).
- The ring starts from the kick and grows 1.14 to 1.33 times over the 80 us between the two ring windows, inside the growth of 1.5 allowed over the count. It decays once tm falls.

The earlier record of this run, on the schematic of every cell, gave the same picture within about 2 mV of node B's common mode, with a step at ss_cold, code 31 of 17.7 mV against 19.1 mV here. Its cause has not been found.

Two things are not caused by the mode change but should be noted:

- Node B sits 25 mV above vcm at ff_hot, and 9.6 mV below it at ss_cold code 31, in normal mode as much as in test mode.
- At ff_hot code 31 the ring is 13.0 mV at 60 us, under the 15 to 30 mV expected at count start. The ring runs near 165 kHz there, so the 5 us kick lasts about 0.83 of a period and its two edges nearly cancel. The comparator threshold of at most 3 mV still leaves margin.

## Not covered

- The counter was not run (clock and start held low), so no count or frame comes from this run.
- Mismatch samples and the crossings of supply and temperature were not run.
- The circuit before the fix (damping tail cut in test mode) was not simulated here, so the rail excursion it gave is not shown by this run.
