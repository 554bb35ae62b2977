# Bias start-up deck stalled at low supply

The start-up deck (two bias cells, each loaded by four `ota` cells, supplies ramped from 0 V with `uic`) did not finish its 1.05 ms transient within signoff's time-out at tt, 27 C in the spec run of CI, and at ff, 1.62 V and 1.98 V, 27 C in the crossings. Its rows and the planted start-up fault could therefore not be judged, and the fault's run ran into its 30-minute time-out in CI.

What was measured, on copies of the deck at ff, 1.62 V, res and cap low, 27 C, with the extracted `ota`:

- One bias cell alone ramped to 5 us in 44 time points. One bias cell with one `ota` took 2890 time points, 713 of them rejected, and 77,000 Newton iterations for the same 5 us. Almost all of them fell in the first 2 us, while the supply was below about 0.35 V, with steps of 4 to 70 ps. Above that the step was the deck's largest, 200 ns. With four `ota` cells the 5 us did not end within 120 s.
- The main nodes (vdd, bn, vcm, the outputs) rose smoothly. The values that alternated from one time point to the next at nearly every point, by up to some 20 nV, were the internal body nodes of the kit's nfet model (`rbodymod = 1`) in the `ota` tail and test-slice devices, whose gates are on bn, and in two bias-cell devices.
- On the 5 us deck with one `ota`, the time points fell from 2890 to 2181 with gmin 1e-9, to 2502 with Gear integration, to 2374 with abstol 1e-10, and not at all with trtol 20, itl4 100, chgtol 1e-12 or a 1 Gohm shunt on every node. They fell to 647 with a node tolerance (vntol) of 10 uV and to 65 with 100 uV. The steps are therefore cut by Newton's voltage test on nodes that move by microvolts, not by the truncation error.

Cause: at ff and a supply below about 0.35 V, Newton's iterations do not meet the default node tolerance of 1 uV on those internal nodes within the iteration limit, so most steps are rejected and cut. The slow ramp spends 200 us below 0.35 V, which at tens of picoseconds a step cannot end in CI's time. Why these nodes do not meet 1 uV was not traced further.

Fix: the deck sets `.options vntol=100u`. Nothing in the circuit changed. On the whole deck the tt run gave I_REF 3.97162 uA after both ramps, buffer 9.96045 uA, comparator 2.00575 uA and an `ota` output of 0.906569 V with 1 uV, and the same to six digits with 100 uV (5336 time points, 162 s). At ff, 1.62 V, 27 C the whole deck now ends in 5345 time points and 162 s with I_REF 4.42909 uA after both ramps. These runs were ngspice on copies of the deck outside signoff, on the tree of 5c6ce37.

Not taken: a smaller first step (`tran 2n 1.05m 0 200n uic`) let the tt deck finish with the default tolerance, but not the ff deck. With a tolerance of 10 uV the ff deck had not ended after more than 5 minutes, when it was stopped.

With the fix the deck ends at every corner. `signoff sim signoff/kaupass.toml startup` on e9825dc gave 3.97 uA at tt after both ramps. The planted fault of tests/faults/startup_open.patch, applied to a copy of e9825dc and run by the same command at the three corners, left 0.00011 uA after the 10 us ramp at tt and 2e-7 uA at ss_cold, so its row fails there. At ff_hot the loop started without the start-up device (5.69 uA), by leakage at 125 C.
