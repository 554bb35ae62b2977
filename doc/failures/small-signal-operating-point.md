# AC and noise deck at ss, 1.62 V: operating point not found

Case: with both cells extracted, the trim bench at ss, 1.62 V, res and cap high failed at 27 C and at -40 C (the sign-off's ss_cold corner, and the crossings ss_high_1v62_27 and ss_high_1v62_m40) with "fitted response has no stable fit". The AC response was flat at -32 dB. The counts of the same runs were normal (code 28). At 125 C the same corner passed.

Cause: the AC and noise deck starts with `op`. For this netlist gmin stepping and source stepping both failed, and ngspice fell back to its own transient operating point, which stopped with the power-up boost of the tail line still on (det 1.18 V), bn 59 mV low and node A at 0.29 V. The printed state did not even satisfy the currents of a tail stack. Merging the base and bit4 tail top fingers into single devices, as the schematic draws them, let the plain op converge, to bn = 0.630 V with both nodes at vcm, the same as the schematic. So the drawn core is not wrong at this corner, but its operating point is harder to find.

Fix: the deck asks for its operating point by `optran 0 0 0 100n 100u 0`, 100 us of settling from rest at full supply. 300 us gave the same node voltages within 1 uV at tt and at ss, 1.62 V, -40 C, and cost 17 s more a deck. At 27 C this gives bn = 0.6297 V with nodes A and B within 5 mV of vcm, the schematic's values. A 20 us supply ramp before the settling worked at 27 C but stopped with a time step too small on a comparator node at -40 C. Without the ramp the settling (300 us) ended normally at ss, 1.62 V, -40 and 27 C, at ff, 1.62 V, 125 C, at ff, 1.98 V, 125 C and at tt, with the nodes at the block bench's common mode (`optran` and `op` alone, on decks of the crossing runs).
