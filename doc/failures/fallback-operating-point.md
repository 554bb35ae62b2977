# Operating points from ngspice's transient fallback

Case: in the CI run on 0580f15, signoff noted that the THD deck's operating points at tt, mismatch sample 6, codes 0 and 31, came only from ngspice's transient fallback, and at ss_cold the THD deck's operating point came only from source stepping. Earlier the AC deck of mismatch sample 6 had taken a fallback operating point that gave a pole error of 4.21% (doc/failures/pole-error-sample-6.md). None of these runs failed. `bench.run` looked for errors and time-step failures in the log, not at how the operating point was found.

Cause: when Newton's method, gmin stepping and source stepping all fail, ngspice runs a short transient of its own and carries on from wherever it stopped. At ss, 1.62 V that state had the tail line's power-up boost still on and node A at 0.29 V (doc/failures/small-signal-operating-point.md). Only the AC deck settled its operating point on purpose.

Fix:
- Every deck of the filter that starts from an operating point (the count transients of the trim bench, its AC and noise deck, the THD deck) settles it by `optran 0 0 0 100n 100u 0`, 100 us of transient at full supply with no Newton iteration or stepping first.
- Each of these decks writes the common mode of nodes A and B, `bn` and `vcm` at its operating point. A run fails where a node common mode is more than 100 mV from vcm (the settled nodes sit 6 mV above vcm at tt and up to 34 mV above it at 1.62 V, 125 C). In the trim bench each count deck must also agree with the AC deck at the same temperature within 10 mV, since the common mode moves by about 0.25 mV a code.
- The THD post script holds the THD deck's node common modes to the same 100 mV.
- A run fails where the log shows a transient operating point that the deck did not ask for, or a failed one (`kaupass.spicelog`, called by `bench.run` and by the post scripts of the plain decks).
- tests/test_spicelog.py runs ngspice on a planted non-convergent start (tests/cases/fallback_op.sp), whose operating point can only come from the fallback, and `bench.run` fails it. The same deck with the settling passes.

At tt the count decks at codes 6 and 25 settle with both nodes 6.5 and 5.8 mV above vcm and bn at 0.62996 V, the AC deck at code 15 with 4.4 mV and the same bn. The settling costs about 11 s of a 75 s count transient at tt.

In the CI run on b9ea1be the THD decks settled with `bn` equal to the AC deck's at the same corner and temperature within 2 uV (0.629956 V at tt, 0.65879 V at ss_cold, 0.60640 V at ff_hot), and with the node common mode within 9 mV of the AC deck's, which runs at the tester's code and not at codes 0 and 31 (7.7 and 4.0 mV above vcm against 4.4 mV at tt, -5.2 and -13.4 mV against -7.5 mV at ss_cold, 24.4 and 24.8 mV against 29.3 mV at ff_hot). signoff notes for the THD bench that an operating point converged only by ngspice's transient fallback. That note reads the settling that the deck asks for by `optran`, which it cannot tell from a fallback; `kaupass.spicelog` tells the two apart by the deck.
