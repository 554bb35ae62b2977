# Test-mode ring growth held by nothing

Case: the design sets the test-mode Q between -50 and -150, so that the ring grows by at most 1.5 times over the count and loop compression stays under 0.3% of the counted pole (design review R2). The trim bench printed the ring amplitude at the start and end of the count, but no row read it. A ring that decays (Q positive, a damping cell that is not reversed) or grows faster would still have passed as long as the count came out.

Fix: the trim bench prints `ring_growth`, the amplitude at the end of the count against its start, at 27, -40 and 125 C, and the project row `ring_growth` holds it between 1 and 1.5 at every corner at 27 C. The crossing runs hold it at all three temperatures. At tt the ring grows from 20.7 to 25.9 mV, 1.25 times, and 1.25 times at -40 C too (`signoff sim signoff/kaupass.toml trim --corner tt` on the tree of fd8c98a).
