# A count of nine ring periods

At ff, 1.62 V, res and cap low, 27 C, the trim bench's check count at code 3 read 1568 where the fit predicted about 1390 (design review R12). The ring had a steady 10.85 us period and `osc` had clean edges, and the counter's RTL replayed on the saved waveforms counted 1388, but the co-simulated counter framed one ring period late.

Cause: the bridge into the counter, `kaupass_to_logic`, had in_low = 0.7 V and in_high = 0.9 V. An adc_bridge gives an unknown state between its thresholds, and a time point that lands inside the band on an edge hands the counter an `x`. On `osc` the synchroniser then carries the `x` through both flops, the edge detector reads unknown for two clocks and the edge is lost. On `clk`, 0 to `x` and `x` to 1 are both rising edges in Verilog, so a clock edge could count twice. A deck with only the counter, a 16 MHz clock with 2 ns edges and an ideal 92.17 kHz ring at 1.62 V showed both: with 3 ns ring edges it counted 1565 (nine periods), and with 0.3 ns and 20 ns edges 1394 where eight periods are 1388.8 clocks.

Fix: the bridge has one threshold at half the supply, as a CMOS input has. The same deck then counts 1388 or 1389 with ring edges of 0.3, 3, 20 and 60 ns. The tester's own read bridges in `benches/bench.py` got single thresholds as well. Every count transient now saves `osc`, and `bench.counts` replays the count from the `osc` and `clk` waveforms (`kaupass.frame.replay`) and stops the bench when the counter and the ring differ by more than one count.
