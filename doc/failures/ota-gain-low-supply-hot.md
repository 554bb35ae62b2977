# ota DC gain at ff, 1.62 V, 125 C

At the crossing ff, 1.62 V, res and cap low, 125 C, the `ota` block bench gave a DC gain of 52.4 dB into the floating 6 pF load, against the 60 dB of the project's row (make crossings on 8126805, doc/runs/crossings.md). Every other crossing and corner gives 64.4 dB or more.

## Cause

The operating point of the bench's closed copy, at that crossing with the schematic `ota` (52.43 dB, the same as extracted), shows the headroom of the folded cascode at 1.62 V and 125 C. The output sits at 0.839 V and the fold node at 0.998 V. `cp` comes from a long diode (1/8 um) that puts it 1.0 V below vdd, so the PMOS cascode MP has 0.159 V across it, 48 mV above its saturation voltage, with gm/gds of 9, while the fold source MF keeps 0.224 V to spare. On the other side the top device of the sink stack has 0.374 V against a saturation voltage of 0.313 V (60 mV), and the NMOS cascode 138 mV.

## Attempts

1. Rebalancing the two cascode biases in a copy of the bias cell: the `cp` diode 1.25 to 3 um wide instead of 1 um, and the `cn` diode 16 to 20 um long. The best, 1.5 um and 20 um, gives 58.5 dB at the crossing (MP 148 mV, MF 132 mV, the NMOS cascode 78 mV and the sink 115 mV above saturation), short of 60 dB, and costs 2.0 dB at tt (66.8 to 64.8 dB) and 2.6 dB at ss_cold (66.0 to 63.4 dB). The margins of all four devices are then 80 to 150 mV, so no bias setting alone reaches 60 dB there; the stacks themselves (three long sink devices with a 0.31 V saturation voltage at 125 C) take the headroom. Not taken. These were ngspice runs of copies of the bench's deck outside signoff, on the tree of 3fffc08.

The row stays on the pending list with its best figure. A second attempt would shorten the sink stack or lower the fold current density; each changes the noise and the code law, so it needs the whole sign-off again.
