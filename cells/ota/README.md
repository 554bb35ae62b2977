# ota

The `ota` cell is the transconductor of the biquad. It is a folded cascode with degenerated nfet_01v8_lvt input slices, lvt PMOS fold sources and cascodes, cascoded NMOS sinks and a DDA common-mode loop. Four identical cells make G_in, G_fb, G_fwd and G_d, and all take the same bias nets and code.

## Input slices and the code law

Every slice is an lvt pair with one tail per side and a res_high_po resistor between the two sources, so the resistor carries no DC. The resistor is scaled inversely to the slice current, which keeps the degeneration factor the same in every slice and makes Gm proportional to (30 + code).

| slice | Gm units | current units | devices per side | resistor | segments |
|---|---|---|---|---|---|
| base | 29.6 | 29.6 | 1 | 130 kohm | 3 + 15.55 um |
| test | 0.4 | 1.6 | 4 (one to the fold) | 2.34 Mohm | 61 + 9.19 um |
| bit0 | 1 | 4 | 4 (one to the fold) | 895 kohm | 23 + 17.29 um |
| bit1 | 2 | 4 | 2 (one to the fold) | 900 kohm | 23 + 23.31 um |
| bit2 | 4 | 8 | 2 (one to the fold) | 456 kohm | 11 + 37.68 um |
| bit3 | 8 | 8 | 1 | 469 kohm | 12 + 10.75 um |
| bit4 | 16 | 16 | 1 | 236 kohm | 6 + 6.64 um |

Every resistor is a series of whole 40 um unit segments of res_high_po at 0.35 um and one remainder segment of the same width, as drawn. Each segment carries its own head resistance in the kit model, so the schematic has the same series of segments, and `resistor_segments` in tools/core_devices.py sizes the remainder to what the units leave.

The input devices are 0.63 um wide per unit of slice current at 1 um length (the test slice 2.5 um). The small slices are built at a larger current and only part of their drain current reaches the fold. The rest goes to the `dump` node, which an lvt diode holds near the fold voltage. Full-size resistors for one unit would be 3.7 Mohm, and their parasitic capacitance would put a phase lead on Gm at 92.7 kHz. The devices that share a slice source all have the same width, because lvt devices of different widths fall in different model bins and would not split the current in their width ratio.

Each slice carries a resistor scale (1.028 for the base, 0.957 to 1.01 for the bits). The scales of bits 0 to 2 centre the code law between ss_cold and ff_hot, because the narrow devices of those slices change their inversion level against the base over temperature. Their strength still moves by about +6% at ss_cold and -6% at ff_hot against the base, which is what is left of the code-law error.

A slice is switched by its tail gate (`tg0` to `tg4`), which is tied to `bn` or parked at vss. The test slice takes `inp` and `inn` directly. The main slices take them through lvt switches of 6 um, and with `tsel` high their gates are parked at `vcm` instead, so their currents stay and only the test slice sees the input.

With the model gm, D = gm*Rs/2 is 2.6 at tt. Because the bodies sit at vss, the source node also drives gmb, and the effective factor (gm+gmb)*Rs/2 is about 3.5. This is what sets Gm = gm/(2(1 + 3.5)) and the HD3 figure below.

## Tails and the noise of the current sources

Every tail unit is 2 um wide and is built as a stack of four devices: a 4 um top device and three 16 um devices below it. The long stack lowers the gm of the tail per unit of current. This matters more than usual because the degeneration resistor ties the two sources together, so each tail passes about D/(1+D) of its noise current to the output as a differential signal. The short top device keeps the drain capacitance on the source node low, since that capacitance shunts the resistor and puts a phase lead on Gm.

The sinks are stacks of three 3 um by 16 um devices, and the local diode that sets their gate is the same stack. The fold sources are 10.7 um by 8 um. They are not longer because their drain capacitance is the largest part of the fold node and sets the second pole at ss_cold.

## Branch currents

Per side and per unit of slice current (55 nA at tt), the currents are:

- input slices: 1 (drawn from the fold node)
- fold source `MF` on `bp`: 1.3
- common-mode share `MC`: 0.15 nominal, 0 to 0.3 under the DDA loop
- sink `MS`: 0.45, from the local diode `MLD` that `MLP` feeds from `bp`

`bp` comes from a replica of the tail DAC in `bias`, so every branch scales with (30 + code). The DDA tails take 0.15 each from a weak-inversion diode fed from `bp`.

## Ports

| port | direction | description |
|---|---|---|
| inp, inn | in | differential input, common mode near vdd/2 |
| outp, outn | out | current outputs into the integrator node |
| code4 ... code0 | in | trim code, CMOS levels |
| tsel | in | high parks the main slices at vcm (G_d in test mode), vss elsewhere |
| vcm | in | common-mode reference, gates only |
| bn, bp, cn, cp | in | bias from `bias` |
| vdd, vss | supply | 1.62 to 1.98 V |

## Results

From `benches/ota.sp` (held outputs for Gm, HD3 and the code law, 6 pF floating load for gain and noise) and the stability bench (`benches/stability.py`, with the capacitor bank), at code 14 unless noted. The figures in this table are from the schematic with the estimated wire loads that it carried before the cell was drawn. The Layout section below gives the same bench on the final schematic and on the extracted cell.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gm_us | 6.97 | 6.26 | 7.63 |
| gm_code_err_pct (32 codes) | 0.25 | 0.89 | 0.69 |
| gain_db | 66.8 | 66.0 | 64.4 |
| p2_mhz (Gm phase at -45 degrees) | 68 | 52 | 75 |
| excess_phase_deg at 92.7 kHz (negative is lead) | -0.037 | -0.063 | -0.015 |
| hd3_dbc, code 0, 100 mV peak | -54.5 | -47.6 | -59.4 |
| idd_ua | 10.2 | 6.8 | 15.4 |
| ocm_err_mv | 6 | -13 | 28 |
| vn_10k_nv (input, nV per root Hz) | 111 | 102 | 125 |
| vn_int_uv (input, 100 Hz to 200 kHz) | 50.2 | 45.7 | 56.5 |
| pm_core_cm_deg (both loops of a node, codes 0 and 31) | 60.1 | 63.6 | 57.8 |

The pm_core_cm_deg line was measured by the earlier stability deck, which drove the DDA reference gates and folded the phase into 0 to 360 degrees. The bench now breaks each loop at the DDA sense gates and gives 65.6, 70.3 and 61.9 degrees on the extracted cell (doc/failures/core-cm-margin-wrap.md).

HD3 is taken from the output current of a 10 kHz transient with the outputs held at vcm by 0 V sources (a Fourier sum over the second period). The code law compares Gm at 1 kHz at every code with (30 + code)/44 of the code-14 value.

At ss_cold with the input common mode at 0.76 V, the lvt Vgs is 0.54 V and the tail stack has 0.24 V, of which the top device takes 0.17 V against a saturation voltage of 0.04 V. The fold sources keep 0.34 V against 0.17 V. At ff_hot the fold sources have 0.66 V against 0.41 V at code 14.

In a .noise run of one cell with its own bias cell at ff_hot (59.8 uV in total, where the bench reads 56.5 uV with three cells on the bias), the largest input-referred contributors over 100 Hz to 200 kHz are the fold sources (30 uV for the pair), the base degeneration resistor (21 uV), the common-mode share devices (15 uV), the input devices of bit2 and of the base (13 uV each) and the base tail stacks (about 11 uV per device of the stack). Thermal noise dominates every one of them except the common-mode share devices and the sinks, where flicker is about a quarter.

## Layout

The cell is drawn by `ota.tcl`, one Magic script that places the kit's device generators (the sky130 PCells of nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt and res_high_po_0p35) and joins them with plain boxes. `make build/layout/ota.gds` runs it in build/layout/, and `signoff run signoff/ota.toml` signs the cell off on its own. `klayout -zz -rd gds=build/layout/ota.gds -rd png=cells/ota/ota.png -r tools/layout_png.py` draws `ota.png`.

The rows, from the bottom up:

| row | contents |
|---|---|
| sinks | lower stacks of the test-slice tails, sink stacks MSP and MSN |
| tails, three rows | lower three devices of every tail stack, the P and N stacks of a slice side by side (bit0 and bit1, bit2 and bit3, base and bit4) |
| resistors | the 146 segments of the seven degeneration resistors, one dummy segment at each end |
| inputs | fold and dump devices of every slice, the tail top devices at the row ends, lvt dummies at both ends |
| pmos | code and tsel inverters, dump diode, local bias, fold sources, share devices and cascodes |
| nmos | code switches, input switches, NMOS cascodes, DDA, local diodes and the MLD stack |

Every device has its own guard ring, a p-tap ring for the nfets and an n-tap ring in the n-well of each pfet, tied to vdd on its own. Rings stand 0.5 um apart. Source and drain straps leave a row downwards and gate straps upwards on metal2, and each ends on its net's metal3 track in the channel beside the row. Nets that reach more than one channel, and every port, are joined by a metal4 spine near the middle of the net's straps, and the ports are labelled on their spines with the schematic's names. The lower devices of a stack are joined in metal1 across their rings.

Matching as drawn:

- The fold devices of all slices sit together at the centre of the input row, each slice's P and N device mirrored about that one centre. The dump devices are mirrored about it in the same way, and the tail top devices take the row ends, P on the left and N on the right.
- Every resistor is built from 40 um unit segments and one remainder at 0.35 um on a 1 um pitch. The resistor row lies directly under the input row and is centred under the fold devices, so its channel adjoins the input row's source channel.
- The fold sources, share devices and cascodes are mirrored about the share diode MCD and centred over the fold devices.
- The DDA devices are placed MDA1, MDB1, MDB2, MDA2, so that the sense pair and the reference pair share one centroid.
- Twin nets go to opposite halves of a channel. The fold and main gate nets take the channel edge next to their row with a free track beside them.

The cell is 223.1 um by 329.7 um, 73,566 um2 (ota.area_um2 of the sign-off run), which is 1.84 times the 0.04 mm2 budget. Magic extracts 2,539 fF of wiring capacitance (ota.wiring_fF).

The filter's benches simulate this cell from Magic's extraction with every coupling to a quiet net and every coupling under 0.5 fF moved to vss (`tools/reduce_parasitics.py`, built by `make layouts`), which keeps each net's capacitance and cuts the cost of a time point by a third (doc/failures/ci-time-out.md). `signoff/ota.toml` judges Magic's netlist as it is.

### Extracted figures

`signoff run signoff/ota.toml` ends in SIGNOFF PASS on this change, above commit b65a470: zero DRC errors in the KLayout deck and in Magic's full rules, 287 devices and 17 ports matched, and the ota_gm row met. Its bench (`benches/ota_layout.sp`, ideal bias at the bias cell's voltages, outputs held) reads:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gm_us, code 14 (row 5.6 to 8.4) | 6.964 | 6.255 | 7.635 |
| p2_mhz | 56.6 | 41.3 | 65.6 |
| excess_phase_deg | -0.082 | -0.088 | -0.072 |

The block bench `benches/ota.sp` was run by `signoff sim signoff/kaupass.toml ota --corner C` on the final schematic (resistor segments, no wire loads), and by the same command on a copy of signoff/kaupass.toml with a `[[cell]]` entry for ota that sets `layout = "build/layout/ota.gds"` and `parasitics = "c"`, for the extracted cell:

| figure | tt schematic | tt extracted | ss_cold schematic | ss_cold extracted | ff_hot schematic | ff_hot extracted |
|---|---|---|---|---|---|---|
| gm_us | 6.964 | 6.964 | 6.257 | 6.255 | 7.635 | 7.635 |
| gm_code_err_pct | 0.252 | 0.259 | 0.893 | 0.910 | 0.693 | 0.695 |
| p2_mhz | 68.8 | 56.7 | 53.1 | 41.3 | 74.6 | 65.6 |
| excess_phase_deg | -0.015 | -0.083 | -0.033 | -0.088 | 0.001 | -0.072 |
| gain_db | 66.84 | 66.84 | 65.99 | 66.00 | 64.38 | 64.36 |
| hd3_dbc | -54.46 | -54.46 | -47.53 | -47.57 | -59.38 | -59.75 |
| vn_int_uv | 50.2 | 50.2 | 45.6 | 45.6 | 56.4 | 56.4 |
| ocm_err_mv | 5.8 | 6.4 | -12.6 | -11.7 | 27.9 | 28.5 |
| swap_lag_ns, code 31 | 0.37 | 0.62 | 2.29 | 3.78 | 0.21 | 0.36 |

The source nets carry 27 to 59 fF of wiring, the fold nets 29 and 31 fF, the main gate nets 49 and 56 fF and the input nets 40 and 42 fF. The lead of the source nets and the lag of the fold nets partly cancel in the excess phase.

## Model

`ota.va` is a Verilog-A model of the cell for the model filter and its long records, compiled by OpenVAF (`make model` writes build/model/ota.osdi). It holds the code law, the test slice, the output admittance, one pole and a cubic term, and uses continuous-time constructs only.

    i = Gm(code, tsel) x, into outp and out of outn
    x + dx/dt / (2 pi fpole) = v + k3 v^3,  v = v(inp) - v(inn)
    Gm = (gm14 (30 + code)/44 - gtest)(1 - tsel) + gtest (1 - 2 tsel)

With `tsel` high the main slices are parked and the test slice sees its input crossed, which is what `swap` does in G_d, so the model of G_d carries the swap's crossing. The swap's lag is not modelled. The output takes `go` and `cout` across the pair, the input `cin`, and a common-mode conductance to `vcm` stands for the DDA loop.

`benches/model.py` fits the parameters at each corner from one transistor cell on its own bias, at code 14 with its outputs held at vcm:

| parameter | taken from | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| gm14 (uS) | Gm at 1 kHz | 6.967 | 6.250 | 7.653 |
| gtest (uS) | Gm at 1 kHz with tsel high | 0.0612 | 0.0564 | 0.0653 |
| go (nS) | output admittance at 1 kHz, inputs at vcm | 3.21 | 3.07 | 5.50 |
| fpole (MHz) | Gm phase at -45 degrees | 56.7 | 42.7 | 65.4 |
| k3 (1/V2) | sine and third-harmonic terms of the output current, 10 kHz, 100 mV peak | -0.84 | -2.01 | -0.41 |
| cin (fF) | input admittance at 100 kHz, floating | 105.8 | 110.2 | 105.2 |
| cout (fF) | output admittance at 100 kHz, floating | 17.3 | 17.5 | 17.6 |

The figures are from `signoff sim signoff/kaupass.toml model --corner C` on commit f815f49, with the cell extracted.

## Known shortfalls

- HD3 at ss_cold, code 0, is -47.6 dBc against -47 dBc. The input devices are in weak inversion (gm/Id near 30 at -40 C). More degeneration would help, but it also raises the tail and resistor noise.
- The fold sources are now the largest noise term. Their gm per unit of current is limited by the headroom at ff_hot, code 31, where the saturation voltage approaches the 0.66 V across them.
- The output common mode sits 28 mV above vcm at ff_hot. The fold and sink ratios drift apart over corners and the DDA gain leaves this residue.
- The output capacitance the cell adds has not been simulated.
- The code law depends on the resistor scales of bits 0 to 2, which were centred between ss_cold and ff_hot only, without mismatch.
- The cell takes 73,566 um2 against the 0.04 mm2 budget. The tail stacks are single-finger devices of 16 um length in rows of one height each, so the base stacks set a 59 um row, and the channels, with one track for every net, take about half the height.
- The tail top devices are in the input row and on its source channel, but at the row ends, 60 to 100 um from their pair rather than beside it. The source nets carry 27 to 59 fF where design review R18 estimated 13 fF.
- The segments of each resistor are contiguous and in slice order, not interleaved between slices, and the resistor row has one dummy segment at each end only.
- The P and N tail and sink stacks are placed whole, side by side, and not interleaved device by device. The MLD stack sits in the nmos row.
- On the extracted cell the second pole at ss_cold is 41.3 MHz against the 40 MHz row, and the swap lag at ss_cold, code 31, is 3.78 ns against the 3 ns of the swap. Both come from the fold, main gate and input wiring.
- `ota.tcl` repeats the segment counts and remainder lengths of `ota.py` in its own table, so a change to the resistors must be made in both (LVS reports a difference).
- A rework of the script (commit 0ff1a41) put the tail top devices and resistor halves under their slice and shrank the cell to 56,170 um2, but the filter's runs failed with it, for a cause not yet found (doc/failures/ota-layout-rework-runs.md). This layout is the one in the product.
