# Pole error of one mismatch sample on the drawn core

Case: with both cells extracted, mismatch sample 6 at tt trimmed to code 16 and counted 1372, a ring of 93.29 kHz, where the AC of the same run fitted a pole of 89.53 kHz, a pole error of 4.21% against the 2% row. Its f3db was 96.84 kHz, the lowest of the six samples, while the other five had pole errors of 0.23 to 0.45%. Two runs of `signoff sim signoff/kaupass.toml trim --corner tt` gave the same figures, on the work tree above 650bbb6 and on 8126805.

Cause: the AC deck's operating point, not the circuit. The counts start from their own operating point, which converged. The AC and noise deck's `op` did not converge for this draw, and ngspice's fallback left it in a wrong state, as at ss, 1.62 V (doc/failures/small-signal-operating-point.md).

Fix: the same as there. With the operating point from 100 us of settling, sample 6 trims to code 16 with f3db 100.83 kHz and a pole error of 0.07% (`.ci/run` on a67bf94).
