# CI ran past its two hours

The project's CI on commit 730b0d5 ran `signoff run signoff/kaupass.toml` to its end (spec: 24 of 28 items passed, the other four on the pending list, 7159 s), and the job as a whole was then stopped at its limit of 7200 s. The issue asks for 30 minutes on 8 cores.

Cause: the trim and function benches make 18 runs with three or four test-mode counts each, and every count window was clocked from start to its end. A window allows a ring 10 to 30% slower than expected, so about a third of each window was clocked after the frame had been read. Inside a clocked window ngspice takes about 144 time points a microsecond against about 25 outside: the breakpoints of the clock edges cut the step. One `count_fit` transient at tt (two counts, 541 us) took 53254 time points and 967 s with one other run beside it. The THD bench (18 runs) held its step at 10 ns for the whole record, though the sampling edges are breakpoints already.

Fix:
- The tester stops the clock once it has read the frame: a flop set by the fall of done closes the clock gate until the next window opens. The same `count_fit` deck then took 38948 time points and 11.7 minutes with four other runs beside it, and counted 1665 and 1085 at codes 6 and 25, against 1665 and 1087 before. The two counts of the second code differ because the ring of the first count decays under other time steps; 2 counts are 0.18%, a twelfth of one code step.
- The THD deck's maximum step is 50 ns. At tt, code 0 it gave -57.51 dBc against -57.52 dBc at 10 ns, and its deck alone took 531 s, where the `signoff sim` run at 10 ns beside it took 598 s in all.

Tried and not taken: a smooth tanh-of-sine clock with no breakpoints and a 20 ns maximum step took 29044 points and 739 s for the same deck, but counted 1672 and 1092, 0.4% above the breakpoint clock. Which of the two is the converged count is not known (a run at a smaller step was not made), so the bench keeps the clock whose edges ngspice resolves.

Not done: a whole `.ci/run` on the commit with these changes. The saving is estimated, from the two decks above, at a fifth to a quarter of the sign-off's time, which would bring it near 90 minutes: under the CI limit, still three times the aim. The next steps are one transient for the whole tester procedure (the check count's code set from the fit counts inside the run, saving a power-up and a transient per trim) and a count of the time points against the step of the clocked windows.

Later the same day: the function bench at tt took 30 minutes in `signoff sim`, 16 of them in its two-tone transient at a 10 ns maximum step. The same deck at 50 ns took 476 s and gave a passband gain of -0.3191 dB and a 500 kHz rejection of 54.60 dB, against -0.3202 dB and 55.12 dB at 10 ns (limits -0.5 to 0.5 dB and at least 30 dB). The bench now steps at most 50 ns; it has not been run whole since.

## Second round: the power-up and the clock edges

The sign-off of the first circuit spent 408 run-minutes. Two causes were measured on single decks on 2026-12-24 (work tree on commit 14bd680 with the bridge fix of the count note, tt, one ngspice a core on an otherwise quiet machine).

- The THD deck's ten Newton iterations a time point belong to its power-up. Over its first 20 us the deck took 35,996 iterations for 3,340 time points (10.8 a point), and from 20 to 60 us 12,400 for 4,480 (2.8 a point). The supply ramp, the start-up of the bias and the release of reset cost as much as the next 40 us of filtering. The behavioural input sources added a third again (76,756 against 48,403 iterations over 60 us with plain sine sources).
- In a count transient the breakpoints of the 2 ns clock edges restart the step at a tenth of the half period and let it double from there, so every half period takes four or five points whatever the ring does. A transient with one count at code 25 after the 80 us power-up took 16,452 points and 144 s.

Fixes:
- The THD deck starts from the operating point at full supply, drives the tone from sine sources, tracks until 30 us and samples from 30.5 us. The seven runs at tt, code 0 (nominal and six samples) gave the same THD as the deck with its power-up to within 0.08 dB (-57.57 against -57.49 dBc nominal, sample 6 -43.07 in both) and took 1 min 43 s of wall time against 4 min 1 s (`signoff sim signoff/kaupass.toml thd --corner tt --at code=0` against the earlier deck through a private configuration).
- Every transient of the trim bench starts from the operating point. The function bench keeps the supply ramp, so the whole chain is still shown from power-up.
- The tester clock on the clk pin is a smooth wave (tanh of a sine, 2 ns from 10 to 90%) with no breakpoints, and count transients step at most 20 ns so that every half period has a time point. From the operating point, one count at code 25 read 1082 with both clocks and took 88 s and 9,358 points with the smooth clock against 119 s and 14,949 points with the digital one at a 50 ns step.

Tried and not taken: `set xtrtol=7`, which keeps ngspice from lowering trtol to 1 when XSPICE devices are present, saved 7% on the count transient; `.options bypass=1` moves THD (design review R14).

## Third round: the drawn core

The first whole run with both cells extracted (a clean clone of commit 650bbb6, 2026-12-24, 8 cores) was stopped after 25 minutes, with no trim finished. One count transient of two counts took 816 s for 26,578 points and 138,735 iterations. Three causes were measured on single decks.

- The extracted `ota` has 1,727 capacitors. The same 70 us count deck took 117 s with it and 79 s with the schematic, at the same points and iterations. Most of the capacitors are couplings under 0.5 fF between signal nets.
- XSPICE moves a code model's analog input by at most 0.1 V a Newton iteration (the option convabsstep). Every 1.8 V clock edge through the counter's input bridge therefore took about nine iterations. A deck of a B-source clock, one adc_bridge and a diode gave 8,011 iterations for 1,008 points, and 2,014 with `convabsstep=10`. On the drawn core, one count to 150 us took 113,424 iterations for 5,760 points with the default and 17,445 for 5,767 with the option.
- A count transient stepped at most 20 ns over its whole length, including the decay between the two fit codes and the tail of each window after the frame.

Fixes:
- The filter simulates the `ota` from Magic's extraction with every coupling to a quiet net (supplies, bias, code and tail-gate nets) and every coupling under 0.5 fF between signal nets moved to vss at both ends (tools/reduce_parasitics.py, built by `make layouts`). Each net keeps its whole capacitance. On the old layout the same deck took 77 s, and the AC at tt, code 13 gave f3db 95.024 kHz against 95.032, fp 88.060 against 88.065 kHz, Q 0.8002 in both, fz 481.50 against 481.47 kHz and 52.27 against 52.26 dB at 500 kHz (decks taken from the trim run of that clone, with the two netlists).
- Count decks set `convabsstep=10`. The bridges only compare with a threshold, so the limit did nothing but slow them. It changes the path of Newton's method and not the point it converges to, so the reference runs of design review R16 set it too, and differ from the bench only in their clock and their 2 ns step.
- Each count is its own transient from the operating point at its code, and it stops 0.5 us after the tester has read the frame (`stop when` on a ramp from the read flop). The counter's reset is released at 1 us. The largest step stays 20 ns.
- In the THD deck the ADC's reset, which falls inside the hold phase, comes from a smooth source. At tt, code 0, on the drawn core, THD was -57.085 dBc against -57.094 dBc with the pulse source, with 8,809 points against 11,083.

Tried and not taken: a largest step of 30 ns, which still leaves a time point in every half period of the clock. At tt it cut a count's points by a third, but mismatch sample 2 read its check frame with a parity error. A likely cause, not confirmed, is the tester's decoder, which takes sdo at falling clock edges found by interpolating between time points 30 ns apart.

## Measured on two cores

`taskset -c 0,1 bash .ci/run` ran on a clean clone of commit 7d753c8 on 2026-12-25, with an empty HOME, while the crossings and reference counts used the other six cores. The sign-off of `kaupass` took 5,852 s, 97.5 minutes, after about 5 minutes of set-up, build, tests and the two cell configurations. Its ngspice decks spent 165.8 run-minutes in all (trim 91.2, THD 31.5, function 29.6, the rest 13.5; `python3 tools/cost_table.py` on its folder). The start-up deck at tt stalled at its start (doc/runs/crossings.md) and was ended by hand after 15 minutes, so the start-up rows at tt gave no value. At ss_cold the AC deck failed, which commit 3d42474 mends. The run was stopped during the planted faults, after 100 minutes, so it has no verdict. Without the stalled deck the two cores would have needed about 85 minutes for the sign-off. With it, signoff's 10-minute time-out is spent twice (the start-up row and its planted fault), which takes the whole run to about 115 minutes, inside CI's 120 and over the 100 aimed at.

## Fourth round: a green run

The project's CI on 5c6ce37 failed after 4,602 s: the start-up deck ran into its time-out in the spec check and again under its planted fault, whose row then failed without the fault too. The deck had stalled below 0.35 V of supply on Newton's 1 uV node tolerance; it now sets 100 uV (doc/failures/startup-deck-stall.md) and takes about 2 minutes a corner.

- A clean clone of 4b65771 then ran `.ci/run` to SIGNOFF OPEN with exit code 0 in 30 min 34 s on 8 cores, 1,507 s of it the filter's spec check. The three function runs were the last to start, because signoff started the runs in the order of the specification's rows (read from the times of the run folders), and each took about 9 minutes, 5 of them in the two-tone transient.
- The function bench's ADC load sampled at 1 MS/s through the whole settling from power-up, which cost a third of the two-tone transient's time points. The ADC now starts sampling 10 us before the record, as an MCU starts its conversions once the filter has settled. At tt the transient took 14,247 points against 21,962, with the gain and the rejection within 0.001 dB and 0.004 dB (`signoff sim signoff/kaupass.toml function --corner tt`).
- The tests took 90 s, 80 of them in four cases of the biquad fit that exhaust every start. The fit now uses exact derivatives and Levenberg-Marquardt: the tests take 29 s, and on the 15 trim runs of the 4b65771 run the fitted pole and zero are the same within 1 mHz.

A clean clone of 0580f15 then ran `.ci/run` in 20 min 10 s on 8 cores (spec check 985 s, planted faults 162 s). Its decks took 115.5 run-minutes against the 169.8 of the 4b65771 run; the trim and THD decks had the same time points and iterations in both and ran 47% slower in the first, for a cause not traced, so most of that difference is not the change's.

On two cores (`taskset -c 0,1 bash .ci/run`, a clean clone of 0048d54, which differs from 0580f15 in a comment only, empty HOME, one other ngspice run on a third core) the whole run took 60 min 56 s: the filter's spec check 3,229 s and the planted faults 360 s, with 106.4 run-minutes of decks and the same figures as the 8-core run. It ended in SIGNOFF OPEN with exit code 0.
