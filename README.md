# kaupass

kaupass is a fully differential continuous-time anti-alias filter for the 1 MS/s ADC input of a SKY130 microcontroller. It is one open-loop gm-C biquad with a trimmed 100 kHz corner and a transmission zero near 500 kHz, running from 1.62 to 1.98 V and -40 to 125 C. The integrators are pretuned by a stored 5-bit code with no tuning loop. On the tester the biquad is turned into an oscillator, a comparator squares the ring, an on-chip counter measures eight periods against the 16 MHz tester clock, and the tester procedure turns counts at three codes into the stored code.

The transfer function is H(s) = (s^2 + wz^2)/(s^2 + s wp/Q + wp^2) x wp^2/wz^2 with fp = 92.7 kHz, Q = 0.80 and fz = 510 kHz. All four transconductors are the same `ota` cell on the same bias and code, so the pole and zero ratios are ratios of capacitor units. The datasheet (doc/datasheet.md) gives the curves, the test mode and the trim.

## Block diagram

```
                       code[4:0]                       tm
                           |                            |
 inp ---+--[G_in]--> A --[G_fwd]--> B --+--[buffer]--+--> outp/outn (ADC, 2 pF per side)
 inn    |      ^     |            ^  |  |            |
        |      |    CA            |  CB |            +--[comparator]-- osc --[osc_counter]--> sdo, done
        |      +-----[G_fb]<------+--+  |                                        ^
        |                         |     |                                   clk, rst_n, start
        +-------------CX----------+     +--[swap]--[G_d]--> B  (reversed in test mode)

 bias: beta-multiplier on res_high_po, replica of the tail DAC, cascode biases, vcm, buffer and comparator currents
```

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | analog in | from a 10 kohm source, common mode vdd/2 |
| outp, outn | analog out | to the ADC sampling capacitors, common mode vdd/2 |
| code4 ... code0 | digital in | stored trim code |
| tm | digital in | test mode |
| clk, rst_n, start | digital in | 16 MHz tester clock, reset, start of count |
| sdo, done | digital out | count frame (start bit, 12-bit count MSB first, even parity), frame valid |

## Results

Every figure below comes from `.ci/run` on a clean clone of commit 67efa0c on 2026-12-26, on 8 cores with an empty HOME, which ended with exit code 0 after 37 min 12 s. `ota` and `capbank` ended in SIGNOFF PASS, and the filter in SIGNOFF OPEN: it passed 39 of its 41 spec items, and the two that failed are the open rows `function_compression` and `function_thd_two_tone` of signoff/pending. Its three planted faults were caught. `ota` and `capbank` were simulated extracted, every other cell from its schematic, and the last column says which of the two drawn cells a row's runs held, read from the netlist of each run. Each corner's part is trimmed once at 27 C and measured with that code at 27, -40 and 125 C. In the model rows the model filter replaces the four `ota` cells. The table is printed by `python3 tools/results_table.py build/signoff/kaupass` from that run's folders.

| row | limit | tt | ss_cold | ff_hot | simulated with |
|---|---|---|---|---|---|
| trimmed code at 27 C |  | 15 | 28 | 4 | ota extracted, capbank extracted |
| f3db at 27 C (kHz) | 95 to 105 | 99.44 | 98.77 | 99.84 | ota extracted, capbank extracted |
| f3db at -40 C with the 27 C code (kHz) | 85 to 115 | 102.22 | 100.63 | 102.73 | ota extracted, capbank extracted |
| f3db at 125 C with the 27 C code (kHz) | 85 to 115 | 93.94 | 94.01 | 94.42 | ota extracted, capbank extracted |
| attenuation at 500 kHz, 27 C (dB) | at least 30 | 63.4 | 63.9 | 61.7 | ota extracted, capbank extracted |
| attenuation at 500 kHz, -40 C (dB) | at least 30 | 51.7 | 56.1 | 50.7 | ota extracted, capbank extracted |
| attenuation at 500 kHz, 125 C (dB) | at least 30 | 50.1 | 50.2 | 51.0 | ota extracted, capbank extracted |
| output noise, 27 C (uVrms) | at most 120 | 78.0 | 71.8 | 83.7 | ota extracted, capbank extracted |
| output noise, -40 C (uVrms) | at most 120 | 68.4 | 63.0 | 73.9 | ota extracted, capbank extracted |
| output noise, 125 C (uVrms) | at most 120 | 91.9 | 84.9 | 97.9 | ota extracted, capbank extracted |
| pole error, 27 C (%) | at most 2 | 0.35 | 0.26 | 0.43 | ota extracted, capbank extracted |
| pole error, -40 C (%) | at most 2 | 0.42 | 0.14 | 0.47 | ota extracted, capbank extracted |
| pole error, 125 C (%) | at most 2 | 0.31 | 0.18 | 0.39 | ota extracted, capbank extracted |
| test-mode ring growth over the count, 27 C | 1 to 1.5 | 1.25 | 1.16 | 1.39 | ota extracted, capbank extracted |
| THD, code 0 (dBc) | at most -40 | -57.2 | -47.7 | -65.0 | ota extracted, capbank extracted |
| THD, code 31 (dBc) | at most -40 | -63.1 | -53.5 | -71.9 | ota extracted, capbank extracted |
| passband gain at 10 kHz, held samples (dB) | -0.5 to 0.5 | -0.018 | -0.053 | -0.039 | ota extracted, capbank extracted |
| 500 kHz rejection, whole chain (dB) | at least 30 | 56.7 | 45.2 | 49.3 | ota extracted, capbank extracted |
| 10 kHz gain change under a 500 kHz tone (dB) | -0.5 to 0.5 | -0.30 | -1.31 | -0.06 | ota extracted, capbank extracted |
| 10 kHz THD with a 500 kHz tone (dBc) | at most -40 | -37.9 | -28.1 | -64.2 | ota extracted, capbank extracted |
| supply current (uA) | at most 700 | 245.6 | no figure | no figure | ota extracted, capbank extracted |
| buffer differential phase margin (deg) | at least 60 | 75.1 | 76.2 | 75.6 | ota extracted, capbank extracted |
| buffer common-mode phase margin (deg) | at least 45 | 56.6 | 63.9 | 55.0 | ota extracted, capbank extracted |
| core common-mode phase margin (deg) | at least 45 | 65.6 | 70.3 | 61.9 | ota extracted, capbank extracted |
| beta-multiplier current after a 10 us ramp (uA) | at least 1 | 3.97 | 2.86 | 5.69 | ota extracted |
| beta-multiplier current after a 1 ms ramp (uA) | at least 1 | 3.97 | 2.86 | 5.69 | ota extracted |
| ota HD3, code 0 (dBc) | at most -47 | -54.5 | -47.6 | -59.8 | ota extracted |
| ota second pole (MHz) | at least 40 | 56.8 | 41.4 | 65.8 | ota extracted |
| ota DC gain (dB) | at least 60 | 66.8 | 66.0 | 64.4 | ota extracted |
| ota excess phase at 92.7 kHz (deg) | -0.15 to 0.15 | -0.087 | -0.092 | -0.076 | ota extracted |
| ota Gm against (30 + code) (%) | at most 1 | 0.26 | 0.91 | 0.69 | ota extracted |
| model's trimmed code |  | 15 | 27 | 6 | ota extracted, capbank extracted |
| model filter f3db at that code (kHz) |  | 99.86 | 99.86 | 100.37 | ota extracted, capbank extracted |
| transistor filter f3db at that code (kHz) |  | 99.44 | 98.80 | 99.74 | ota extracted, capbank extracted |
| model f3db error (%) | at most 3 | 0.43 | 1.08 | 0.63 | ota extracted, capbank extracted |

Over the six mismatch samples at tt the trim gives f3db of 98.36 to 100.91 kHz, attenuation at 500 kHz of at least 57.0 dB, pole errors of 0.09 to 0.52% and a ring growth of 1.23 to 1.28, and THD over the samples is -51.8 to -57.8 dBc at code 0 and -56.4 to -63.8 dBc at code 31. Over the eight samples of the project row `thd_mismatch_cold` at ss_cold, THD is -40.0 to -48.9 dBc at code 0 and -45.3 to -54.9 dBc at code 31; in the worst sample node B itself reads -40.3 dBc, so that margin lies in the core (doc/failures/buffer-mismatch-cold.md). The supply current is judged at tt only, at the tester's code (15). The passband gain is read from the ADC's held samples of one 10 kHz tone of 200 mVpp. The two-tone rows read the buffer output with a 500 kHz tone of the same level added. The counter's flow rows ran once, with no corner: 0 violations, a setup slack of 23.336 ns at the slow corner and a hold slack of 0.113 ns at the fast corner, both with a 5% derate.

## Status

| part | state | record |
|---|---|---|
| filter at the three corners, six mismatch samples at tt and eight at ss_cold for THD | every locked row met with `ota` and `capbank` extracted; two project rows of the two-tone run open | the table above |
| buffer alone over mismatch | every sample of the cold corners and crossings at or below -51.1 dBc of THD | doc/runs/buffer-mismatch.md |
| crossings of the specification's ranges | every row met except the `ota` DC gain at ff, 1.62 V, 125 C; trim, THD, stability, comparator and buffer run again on 67efa0c | doc/runs/crossings.md |
| tester sequence in one transient | counts within one count of those started from an operating point at tt, ss_cold and ff_hot | doc/runs/sequence.md |
| test-mode edge on the drawn cells | node B common mode within 30 mV of vcm at every corner and code | doc/runs/mode_change.md |
| layout | `ota` (1.84 times its area budget) and `capbank` drawn, DRC clean and LVS matched; the other five leaves are simulated from their schematics | cells/ota/README.md, cells/capbank/README.md |
| model | Verilog-A `ota` model within 3% of the transistors in f3db; long sweeps recorded | doc/runs/model-sweeps.md |
| counter | routed by the kit's OpenROAD flow with positive slack at both corners | `flow` rows |

The open rows are listed in signoff/pending, with their figures.

## Cells

| cell | kind | contents |
|---|---|---|
| `ota` | xschem, drawn, Verilog-A model | degenerated lvt input slices forming the binary-weighted tail DAC, test slice, folded cascode, DDA common-mode loop |
| `swap` | xschem | lvt transmission gates that cross the damping inputs in test mode |
| `capbank` | xschem, drawn | MIM unit arrays for CA, CB and CX |
| `bias` | xschem | res_high_po beta-multiplier with start-up, replica DAC, wide-swing cascode bias, mid-supply reference |
| `buffer` | xschem | two-stage Miller op-amp with DDA input in unity gain and its own common-mode loop |
| `comparator` | xschem | continuous-time comparator with hysteresis and capacitive input coupling |
| `tmdrv` | xschem | test-mode drivers |
| `biquad`, `kaupass` | SPICE | the filter and the top level, in `spice/` |
| `osc_counter` | SystemVerilog | synchroniser, count of eight periods, timeout, frame out; runs in ngspice through d_cosim, and goes through the kit's OpenROAD flow (`flow/`) |

Each leaf cell lives in `cells/NAME/` with the script that types out its schematic from a device table (`NAME.py`), the schematic and symbol it writes, and a short note. The drawn cells also keep the Magic script that draws them (`NAME.tcl`) and a picture of the layout, and `ota` keeps its Verilog-A model (`ota.va`). The tester procedure and the measurements are the Python package `kaupass/`.

## Planted faults

Each is a patch in tests/faults/ that signoff applies to a copy of the project before it builds and runs the row the fault must fail.

| fault | slip | configuration | must fail | caught at |
|---|---|---|---|---|
| `startup_open` | the start-up device's drain on vss instead of the loop | kaupass | startup_fast | tt, ss_cold |
| `counter_no_reset` | sdo and done left out of the reset branch | kaupass | logic_reset | no corner |
| `ota_bit1_gate` | the bit1 slice's tails on tg0, the net of the line above, in schematic and layout alike | kaupass | model_f3db | tt (7.6%), ff_hot (4.4%) |
| `capbank_dummy_open` | the dummy units' plate bar cut short in the layout | capbank | lvs | no corner |

With `ota_bit1_gate` the model's fit takes in the lower Gm at code 14 (6.67 against 6.97 uS at tt) and carries it to every code by (30 + code), which the slice no longer follows, so the model trims to a code where the transistor filter is 4 to 8% off. At ss_cold the model's code, 30, holds both bit0 and bit1 and the error is 0.3%.

## Sign-off cost

The decks of the filter's sign-off in the run above spent the following, from the `rusage` of each deck (`python3 tools/cost_table.py build/signoff/kaupass`). Time points and Newton iterations do not depend on the machine's speed, which has varied by up to two times between days.

| bench | runs | decks | time points | Newton iterations | run minutes |
|---|---|---|---|---|---|
| flow | 1 | no ngspice deck |  |  |  |
| function | 3 | 12 | 159,108 | 426,800 | 40.1 |
| idd | 1 | 4 | 26,150 | 69,032 | 6.8 |
| logic | 1 | no ngspice deck |  |  |  |
| model | 3 | 17 | 40,129 | 80,237 | 3.0 |
| ota | 3 | 3 | 12,024 | 24,043 | 4.7 |
| stability | 3 | 3 | 0 | 0 | 5.6 |
| startup | 3 | 3 | 16,136 | 40,894 | 10.2 |
| thd | 34 | 34 | 261,356 | 722,946 | 66.0 |
| trim | 9 | 48 | 243,378 | 663,125 | 84.0 |
| total | 61 | 124 | 758,281 | 2,027,077 | 220.3 |

The THD bench holds 16 more runs than before, the eight samples of `thd_mismatch_cold` at codes 0 and 31. Its deck now steps at most 100 ns instead of 50 ns, which moved THD by at most 0.09 dB at the three corners and both codes and cut its time points by 13%, so its 34 runs take 261,356 time points where the 18 runs before took 167,019. The whole sign-off takes 14% more time points than on b9ea1be. Every deck that starts from an operating point settles it by 100 us of transient, the function bench runs a single tone and then both tones in one transient, and the idd bench trims first to find the tester's code.

| machine | commit | whole `.ci/run` | of which the filter's spec check | run minutes | verdict |
|---|---|---|---|---|---|
| 8 cores | 67efa0c | 37 min 12 s | 1,770 s | 220.3 | SIGNOFF PASS on ota and capbank, SIGNOFF OPEN on kaupass, exit 0 |
| 8 cores | a3ffcb4, before this change | 38 min 15 s | 1,754 s | 193.6 | the same |
| 8 cores, another machine of the kind | 2b8e0d8, documents only after 67efa0c | 63 min 29 s | 2,880 s | 357.1 | the same |

All three ran on 2026-12-26 on clean clones with an empty HOME, one after the other, with no other simulation beside them. The first two ran on one machine, which ran slower that day than on 2026-12-25, when the same decks of a3ffcb4 took 23 to 26 minutes on 579651f, b13458f and b9ea1be, whose code a3ffcb4 shares (112.2 to 142.3 run-minutes, doc/runs/ci-history.md). The run on 2b8e0d8 ran later on a new machine of the same kind, which took 1.6 times the run-minutes of the first for the same time points, and printed the same figure in every row of the results table. So none of the three met the 30 minutes that the whole `.ci/run` must take on 8 cores. The run folders' times show the runs starting in the order of the rows, so the 16 added THD runs, whose row comes last, fill cores that the function bench's long decks leave idle at the end: on the first machine the spec check took 16 s longer than before for 27% more run-minutes. No 2-core run has been made of this change.

## Use

The project needs the SKY130 kit under `PDK_ROOT`, ngspice with d_cosim and Icarus Verilog, xschem, Magic, OpenVAF, OpenROAD-flow-scripts under `FLOW_HOME` (default /opt/orfs/flow) with OpenROAD and Yosys, and `signoff`, the sign-off command of this machine. Only a `signoff run` that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has passed everything except the rows in `signoff/pending`, which it prints.

On a fresh machine, from the project's root:

```
make signoff    # installs the Python packages, builds the netlists, layouts, model and counter, runs signoff run on ota, capbank and kaupass
make test       # installs the Python packages and runs the tests of the package
```

The Python packages go into a virtual environment in build/venv, since a Debian python3 refuses pip installs into itself (on Debian, `apt-get install python3-venv` first; `.ci/run` does). `make` puts build/venv/bin first on the PATH, so the benches run with its python3. The environment is made from the first python3 on the PATH, or from `SYSTEM_PYTHON=...`. On a clean clone of 8caf743, `make test SYSTEM_PYTHON=/usr/bin/python3` with Debian's Python 3.13, which refuses pip installs into itself, built the environment and passed the 400 tests. Before running `signoff sim signoff/kaupass.toml BENCH --corner tt` by hand, which runs one bench at one corner while designing, put it on the PATH with `. build/venv/bin/activate`. CI (`.ci/run`) installs the system packages, then runs both commands' work.

## Runs outside CI

| make target | configuration | what it records |
|---|---|---|
| `make crossings` | runs/crossings.toml | each block's shortest bench at the crossings of the specification's ranges (doc/runs/crossings.md) |
| `make sequence` | runs/sequence.toml | the tester's whole sequence in one transient at tt, ss_cold and ff_hot (doc/runs/sequence.md) |
| `make mode-change` | runs/mode_change.toml | node B's common mode and the control voltages of its loops across the tm edge (doc/runs/mode_change.md) |
| `make reference-counts` | runs/reference_count.toml | the trim bench's fit counts against a run stepped at most 2 ns inside the windows (doc/runs/reference-counts.md) |
| `make model-sweeps` | runs/model_sweeps.toml | the model's long records and the datasheet's transistor curves (doc/runs/model-sweeps.md) |
| `make buffer-mismatch` | runs/buffer_mismatch.toml | THD and offset of the buffer alone over mismatch at the cold corners and crossings (doc/runs/buffer-mismatch.md) |
| `make datasheet-plots` | | the datasheet's curves in doc/plots/, from the records of `make model-sweeps` |

## Documents

- doc/datasheet.md: the datasheet, with its curves and the test-mode sequence
- doc/design_review.rst: the failing cases found in the plan and in the drawn filter, with the test or run that covers each
- doc/failures/: one note for each design failure, with its cause and fix
- doc/runs/: the records of the runs outside CI, and doc/runs/ci-history.md with the CI runs and costs of earlier commits
- cells/NAME/README.md: each cell's design, bias and results; kaupass/README.md: the tester procedure and the measurements

## Known weaknesses

- A 500 kHz tone of the in-band amplitude compresses G_in, because its linear range follows a PTAT tail current. The 10 kHz gain falls by 1.31 dB at ss_cold, and the 10 kHz THD with the tone present is -37.9 dBc at tt and -28.1 dBc at ss_cold, so the project rows `function_compression` and `function_thd_two_tone` are open (doc/failures/stopband-tone-compression.md).
- The drawn `ota` takes 1.84 times its area budget, and its tail top devices sit at the ends of the input row, so the degeneration source nets carry 27 to 59 fF where design review R18 asks for the devices beside their pair (doc/failures/ota-layout-rework-runs.md). Its guard rings are tied to their rails by local interconnect and substrate only (design review R21).
- At ff, 1.62 V, 125 C the `ota` DC gain falls to 52.4 dB against 60 dB, where the folded cascode runs out of headroom. Three attempts are recorded (doc/failures/ota-gain-low-supply-hot.md), and the row is on the pending list. THD at that crossing is -62.0 and -67.0 dBc at codes 0 and 31.
- With every cell from its schematic, the core common-mode loop of node A reads 40.5 degrees at tt, code 31, against 65.6 degrees with the extracted `ota`, which the sign-off simulates. The difference has not been traced (doc/failures/core-cm-margin-wrap.md).
- The bias start-up deck needs Newton's node tolerance at 100 uV (doc/failures/startup-deck-stall.md). Without its start-up device the beta-multiplier still starts at ff_hot, by leakage at 125 C.
- THD at ss_cold, code 0, is -47.7 dBc: the row (-40 dBc) is met, the stretch of -50 dBc is not. Above 200 mVpp the transistor filter clips at ss_cold (-23.3 dBc at 300 mVpp), and the model, with a cubic term only, does not follow it (doc/failures/model-thd-above-200mvpp.md).
- Over mismatch at ss_cold the whole chain reaches -40.02 dBc of THD in one of its eight samples (code 0, sample 2), against -40 dBc. Node B itself reads -40.3 dBc in that sample, with HD2 at -44.1 and HD3 at -43.2 dBc, so the margin now lies in the integrators, whose distortion over mismatch has not been analysed yet. The buffer alone stays at or below -51.1 dBc at every cold corner and crossing (doc/failures/buffer-mismatch-cold.md).
- The swap lags by 3.8 ns at the slow and cold crossings at code 31, against the 3 ns it was sized for. The comparator's total threshold is about 4.2 mV at 3 sigma against the plan's 3 mV. The buffer's GBW is 4.6 to 8.6 MHz over the crossings, against the plan's 10 MHz. No row holds these.
- Beyond the zero the stop band is held at about 30 dB by the biquad's own floor, 29.9 dB at the least between 500 kHz and 2.5 MHz on the model (doc/runs/model-sweeps.md).
- The counter's hold slack at the fast corner is 0.113 ns, on the synchroniser's first flop into its second.
