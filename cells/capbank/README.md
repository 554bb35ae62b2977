# capbank

The capacitor bank holds the two integrating capacitors of the biquad and the differential feed-in that places the zeros. Every capacitor is built from one unit, a 7.13 um square cap_mim_m3_1 of 0.106 pF (2.0 fF/um2 with 0.15 um of edge growth in the kit model), so the three ratios that set Q and fz/fp are ratios of unit counts.

| element | units | MIM value | total with parasitics | note |
|---|---|---|---|---|
| CA | 138 | 14.6 pF floating | 15.0 pF | ap to an |
| CB | 84 | 8.90 pF floating | 9.29 pF | bp to bn |
| CX | 6 per side | 0.636 pF per side | 0.318 pF differential | inp to bp, inn to bn |

CA and CB are floating. Half of their units have the top plate on the plus wire and half on the minus wire, so both wires of a node see the same bottom-plate load. The CX units put the bottom plate on the input, which the 10 kohm source drives, and the top plate on node B. The totals leave about 0.4 pF at each node for the four OTAs, the buffer input and the wiring, which is inside the 5% parasitic line.

The schematic holds the MIM units only. The wiring comes from the extracted layout.

## Ports

| port | description |
|---|---|
| ap, an | node A |
| bp, bn | node B (the filter output before the buffer) |
| inp, inn | filter input, after the 10 kohm source |
| vss | substrate and dummy units |

## Layout

`capbank.tcl` draws the bank in Magic from plain layers, and `make build/layout/capbank.gds` runs it in under a second. The cell measures 172.7 by 149.6 um (25,844 um2, against the budget of 0.03 mm2).

![capbank layout](capbank.png)

Floorplan:
- 13 rows of 18 units at a pitch of 8.70 by 8.95 um, inside one ring of 66 dummy units.
- Each unit is the capm square on its own metal3 bottom plate. The top plate is contacted by a strip of via3 along its north edge and the bottom plate by a row of via3 on a tab along its south edge, both in metal4.
- Every column carries two metal5 tracks, and each contact reaches the track of its net through one via4. In the split column and the CX column one track changes net part way down, the upper net leaving at the top and the lower one at the bottom. The tracks end on metal4 buses above the array (bp, bn, ap, an, vss from the inside out) and below it (bn, bp, an, ap, vss).
- Columns from the left: CA, CB, CA, CA, CA, a split column (4 CA above 9 CB), CA, CB, CB with CXP in its lower six rows, then the same turned about the centre. The inp track leaves the CXP column at the bottom edge and the inn track leaves the CXN column at the top edge.
- The dummies have both plates tied to a metal4 ring, which meets both vss buses. Four p+ taps under the vss buses tie vss to the substrate.

Matching:
- The floorplan is point-symmetric about the array centre with plus and minus exchanged, so CA, CB and CX all have their centroid at the centre and a linear gradient cancels in CA/CB and in CX/CB.
- 69 CA and 42 CB units have the top plate on each wire, alternating from unit to unit as in the schematic. The alternation is broken in a few places, to keep the two nets of a split column apart and to steer the coupling between neighbouring units, as the comments of the script say.
- The turned half routes the minus wire wherever the first half routes the plus wire. The units themselves are not turned, so the two wires of a node differ slightly (151.9 against 148.8 fF to vss on node A, 86.3 against 85.5 fF on node B).
- Magic's extraction has no capacitance rules for the MIM layer, so metal4 and metal5 over a unit count against its bottom plate. The contacts are therefore narrow strips, and every unit, CX included, has one track of its top net and one of its bottom net above it, which gives every capacitor 3.4 to 4.3 fF of wiring a unit between its two nets.

## Extracted figures

`signoff run signoff/capbank.toml` passes on the working tree over commit 0eb2bd5 with this cell's layout files added: zero DRC errors in the kit's KLayout deck and in Magic's full rules, 234 devices and 7 ports matched (the 66 dummies are shorted and dropped), and the ratio rows met at the three corners. The planted fault `tests/faults/capbank_dummy_open.patch` is caught by lvs.

The bench `benches/capbank_layout.sp` drives each node pair differentially at 100 kHz with the other ports held. CXd is the current into the held node B with the input driven.

| figure | schematic | extracted, tt | row |
|---|---|---|---|
| node A (pF) | 14.628 | 15.238 | |
| node B, CB + CXd (pF) | 9.222 | 9.603 | |
| CXd (pF) | 0.318 | 0.330 | |
| (CB + CXd)/CA against 87/138 (%) | 0 | -0.039 (-0.045 to -0.035 over the corners) | within 1 |
| CXd/(CB + CXd) against 3/87 (%) | 0 | -0.385 (-0.441 to -0.338 over the corners) | within 1 |
| node A to node B, differential (fF) | 0 | -4.6 | |

Wiring capacitance in the extracted netlist, 1483 fF in all:

| between | fF |
|---|---|
| ap and an | 495 |
| bp and bn | 285 |
| bp and inp, bn and inn | 24.2, 25.6 |
| ap, an to vss | 151.9, 148.8 |
| bp, bn to vss | 86.3, 85.5 |
| inp, inn to vss | 8.8, 8.7 |
| ap-bp, an-bn | 35.5, 34.9 |
| ap-bn, an-bp | 43.2, 45.4 |

The drawn bank adds 0.61 pF to node A and 0.38 pF to node B, about 4% of each, where the estimated wire loads of the schematic added 26 and 19 fF. Node A of the bank alone, 15.24 pF, is thus above the 15.0 pF total that the table plans with the OTA and buffer loads, and fp falls by about 4% before the trim. No trim run has used the extracted bank yet, because the models configuration still simulates its schematic.
