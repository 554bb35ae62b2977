# kaupass anti-alias filter

kaupass is the continuous-time anti-alias filter in front of the 1 MS/s ADC of a SKY130 microcontroller. It is one fully differential, open-loop gm-C biquad with a lowpass-notch response, followed by a unity-gain buffer that drives the ADC's sampling capacitors. The corner is trimmed for an f3db of 100 kHz, and the transmission zero sits near 510 kHz. A 5-bit code, chosen on the tester and stored in the microcontroller, sets the transconductance of all four integrators, so no tuning loop runs in the application.

For the tester the biquad is turned into an oscillator. A comparator squares the ring, an on-chip counter measures eight ring periods against the tester's 16 MHz clock and shifts the count out, and the tester procedure turns counts at three codes into the stored code.

- lowpass-notch biquad, fp 92.7 kHz, Q 0.80, fz 510 kHz
- f3db of 98.8 to 99.8 kHz at 27 C after trim, and 93.9 to 102.7 kHz at -40 and 125 C with the 27 C code
- 1.62 to 1.98 V, -40 to 125 C, 246 uA at 1.8 V and 27 C
- 5-bit trim with Gm proportional to (30 + code)
- test-mode count of eight ring periods in a 12-bit serial frame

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

The biquad has the transfer function

    H(s) = (s^2 + wz^2) / (s^2 + s wp/Q + wp^2) x wp^2/wz^2

with fp = 92.7 kHz, Q = 0.80 and fz = 510 kHz. G_in, G_fb, G_fwd and G_d are four copies of one `ota` cell on the same bias and code. Q and fz/fp are therefore set by ratios of capacitor units in the bank (CA 138, CB 84 and CX 6 per side, of one 0.106 pF MIM unit), and only fp moves with the process, the supply, the temperature and the code.

Above the zero the response of the biquad flattens at about (fp/fz)^2 of its passband gain. The stop band beyond 510 kHz, and the band folded around 1 MHz by the ADC in particular, is therefore attenuated by 30 to 32 dB and not more (see the stop-band figures under The model).

| cell | contents |
|---|---|
| `ota` | degenerated lvt input slices forming a binary-weighted tail DAC, test slice, folded cascode, DDA common-mode loop |
| `capbank` | MIM unit arrays for CA, CB and CX |
| `swap` | lvt transmission gates that cross the damping inputs in test mode |
| `bias` | res_high_po beta-multiplier with start-up, replica DAC, cascode biases, mid-supply reference |
| `buffer` | two-stage Miller op-amp with DDA input in unity gain |
| `comparator` | continuous-time comparator with hysteresis and capacitive input coupling |
| `tmdrv` | test-mode drivers |
| `osc_counter` | synchroniser, count of eight periods, timeout, frame out |

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | analog in | from a 10 kohm source per side, common mode vdd/2 |
| outp, outn | analog out | to the ADC sampling capacitors, common mode vdd/2 |
| code4 ... code0 | digital in | stored trim code, code4 the MSB |
| tm | digital in | test mode, active high |
| clk | digital in | 16 MHz tester clock, used in test mode only |
| rst_n | digital in | counter reset, active low |
| start | digital in | a rising edge starts a count |
| sdo | digital out | count frame, valid at falling clk edges while done is high |
| done | digital out | high during the frame |

In the application tm is held low and the code pins carry the stored code. clk and start are held low too, so the counter stays idle.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply, vdd | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 125 | C |
| source resistance, per side | | 10 | | kohm |
| input common mode | | vdd/2 | | V |
| output amplitude, differential, 10 kHz | | | 200 | mVpp |
| load, per side | | 2 | | pF, sampled at 1 MS/s |
| tester clock, test mode | | 16 | | MHz |

The sign-off judges the filter at three corners of the specification:

| corner | process | vdd (V) | temperature (C) | res_high_po and MIM |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| ss_cold | ss | 1.62 | -40 | high |
| ff_hot | ff | 1.98 | 125 | low |

The trim runs at 27 C with each corner's process, supply and passives, and the rows at -40 and 125 C keep the code found there.

## Electrical characteristics

The figures come from four runs. Every transistor run simulates `ota` and `capbank`, where it holds them, from their extracted layout (capacitance only), and every other cell from its schematic. The buffer was last changed on commit 4c742b3 (doc/failures/buffer-mismatch-cold.md) and the THD deck's largest time step on 227d35e. The CI run and the sweeps ran on 67efa0c, which holds both. The model and flow runs are older; the model's own figures and the counter hold no buffer.

| run | command | commit | date |
|---|---|---|---|
| CI | `.ci/run` on a clean clone, 8 cores, SIGNOFF PASS on `ota` and `capbank`, SIGNOFF OPEN on the filter with the two open two-tone rows, exit code 0 | 67efa0c | 2026-12-26 |
| model | `signoff sim signoff/kaupass.toml model --corner C` at each corner | f815f49 | 2026-12-25 |
| sweeps | `make model-sweeps` (record Model sweeps) | 67efa0c | 2026-12-26 |
| flow | `signoff sim signoff/kaupass.toml flow`, rows met | tree of f815f49 | 2026-12-25 |

The sweeps on 67efa0c gave the model's tables line for line as their earlier run on 91ae993, and new transistor curves; the plots below are drawn from their records. The CI run on 67efa0c printed the same model figures as the model runs and the same flow figures as the flow run, and transistor f3db at the model's codes within 0.01 kHz of theirs.

Minimum and maximum are the extremes over tt, ss_cold and ff_hot, and typical is tt. In the last column "extracted" means `ota` and `capbank` extracted with the other cells from their schematics, and "ota extracted" means that the run holds `ota` only, extracted.

| parameter | conditions | min | typ | max | unit | specification's limit | run | simulated |
|---|---|---|---|---|---|---|---|---|
| f3db | trimmed, 27 C | 98.77 | 99.44 | 99.84 | kHz | 95 to 105 | CI | extracted |
| f3db | -40 C, 27 C code | 100.63 | 102.22 | 102.73 | kHz | 85 to 115, stretch 92 to 108 | CI | extracted |
| f3db | 125 C, 27 C code | 93.94 | 93.94 | 94.42 | kHz | 85 to 115, stretch 92 to 108 | CI | extracted |
| trimmed code | 27 C | 4 | 15 | 28 | | | CI | extracted |
| f3db, untrimmed | tt, code 0 | | 66.20 | | kHz | | sweeps | extracted |
| f3db, untrimmed | tt, code 14 | | 97.15 | | kHz | | sweeps | extracted |
| f3db, untrimmed | tt, code 31 | | 134.62 | | kHz | | sweeps | extracted |
| attenuation at 500 kHz against 1 kHz | 125 C, 27 C code | 50.1 | 50.1 | 51.0 | dB | at least 30 | CI | extracted |
| 500 kHz rejection, whole chain | two tones, into the ADC load | 45.2 | 56.7 | 56.7 | dB | at least 30 | CI | extracted |
| passband gain at 10 kHz, whole chain | one tone of 200 mVpp, ADC held samples | -0.053 | -0.018 | -0.018 | dB | -0.5 to 0.5 | CI | extracted |
| 10 kHz gain change under a 500 kHz tone | 200 mVpp each at the source, buffer output | -1.31 | -0.30 | -0.06 | dB | -0.5 to 0.5 (project row, open) | CI | extracted |
| 10 kHz THD with a 500 kHz tone | 200 mVpp each at the source, buffer output | -64.2 | -37.9 | -28.1 | dBc | at most -40 (project row, open) | CI | extracted |
| output noise, 100 Hz to 200 kHz | 125 C, 27 C code | 84.9 | 91.9 | 97.9 | uVrms | at most 120 | CI | extracted |
| output noise, 100 Hz to 200 kHz | tt, code 14 | | 78.1 | | uVrms | | sweeps | extracted |
| pole error, count against AC pole | 27 C | 0.26 | 0.35 | 0.43 | % | at most 2 | CI | extracted |
| THD, 200 mVpp at 10 kHz | code 0 | -65.0 | -57.2 | -47.7 | dBc | at most -40, stretch -50 | CI | extracted |
| THD, 200 mVpp at 10 kHz | code 31 | -71.9 | -63.1 | -53.5 | dBc | at most -40, stretch -50 | CI | extracted |
| THD over eight mismatch samples, 200 mVpp at 10 kHz | ss_cold, codes 0 and 31 | | | -40.0 | dBc | at most -40 (project row) | CI | extracted |
| THD, 300 mVpp at 10 kHz | code 0 | -57.8 | -48.3 | -23.3 | dBc | | sweeps | extracted |
| supply current | tt, tester's code 15 | | 245.6 | | uA | at most 700, at tt | CI | extracted |
| buffer differential phase margin | 2 pF load | 75.1 | 75.1 | 76.2 | deg | at least 60 | CI | extracted |
| buffer common-mode phase margin | 2 pF load | 55.0 | 56.6 | 63.9 | deg | at least 45 | CI | extracted |
| core common-mode phase margin | both integrator nodes, codes 0 and 31 | 61.9 | 65.6 | 70.3 | deg | at least 45 | CI | extracted |
| test-mode ring growth over the count | tester's code, 27 C | 1.16 | 1.25 | 1.39 | | 1 to 1.5 (project row) | CI | extracted |
| beta-multiplier current | 50 us after a 10 us ramp | 2.86 | 3.97 | 5.69 | uA | at least 1 | CI | ota extracted |
| beta-multiplier current | 50 us after a 1 ms ramp | 2.86 | 3.97 | 5.69 | uA | at least 1 | CI | ota extracted |
| ota HD3 | code 0, 100 mV peak | -59.8 | -54.5 | -47.6 | dBc | at most -47 | CI | ota extracted |
| ota second pole | code 14 | 41.4 | 56.8 | 65.8 | MHz | at least 40 | CI | ota extracted |
| ota DC gain | code 14 | 64.4 | 66.8 | 66.8 | dB | at least 60 | CI | ota extracted |
| ota excess phase at 92.7 kHz | code 14 | -0.092 | -0.087 | -0.076 | deg | -0.15 to 0.15 | CI | ota extracted |
| ota Gm against (30 + code) | all 32 codes | 0.26 | 0.26 | 0.91 | % | at most 1 | CI | ota extracted |
| model f3db against transistors | model's own code | 0.43 | 0.43 | 1.08 | % | at most 3 | CI | model, against extracted |

THD is taken from the ADC's held samples at 1 MS/s, through the whole chain, and 200 mVpp is the differential amplitude of the specification's rows. The 300 mVpp line lies above the operating range, and no row of the specification holds it. It is given because it shows how little margin is left at ss_cold (see Open items).

Over six mismatch samples at tt the trimmed f3db is 98.36 to 100.91 kHz (limit 95 to 105), the attenuation at 500 kHz at least 57.0 dB (limit 30) and the pole error 0.09 to 0.52% (limit 2), and THD is -51.8 to -57.8 dBc at code 0 and -56.4 to -63.8 dBc at code 31 (CI). Over eight samples at ss_cold, THD is -40.0 to -48.9 dBc at code 0 and -45.3 to -54.9 dBc at code 31 (CI). The worst of them, at -40.02 dBc, comes from node B itself, which reads -40.3 dBc in that sample. The buffer alone, driven at node B by a clean tone, stays at or below -51.1 dBc of THD in every sample at the cold corners and crossings (record Buffer over mismatch).

![transistor response](plots/response.png)

Transistor filter gain from the source to the buffer output at codes 0, 14 and 31, tt (sweeps). The whole response moves with the code, the zero included.

![transistor output noise](plots/noise.png)

Transistor output noise density at code 14, tt, from `.noise` (sweeps).

![THD against amplitude](plots/thd.png)

Model THD at node B against output amplitude at codes 0 and 31, at each corner's temperature (sweeps), with the transistor THD deck of the sign-off at 300 mVpp, code 0, taken from the ADC samples (sweeps).

## Test mode

With tm high the damping transconductor G_d parks the gates of its main slices at vcm and `swap` crosses the inputs of its small test slice. Every branch current stays where it was, so node B keeps its common mode, and the damping turns negative (designed for a Q between -50 and -150). The comparator is enabled by tm and releases its input gates about 3 us after the rising edge. It squares the ring at the buffer output and drives `osc` into the counter.

Each count follows the same sequence:

1. The code is applied with tm low, and the part waits 100 us for the replica bias to settle.
2. tm is raised, and 10 us later a differential kick of 10 mV is applied at the source for 5 us.
3. start rises at the first falling clk edge after the kick.
4. The counter counts clk from the second to the tenth synchronised rising edge of `osc`, which is eight ring periods. The first edge is skipped because it can fall inside the kick.
5. The frame is shifted out on sdo while done is high, and tm is lowered 1 us after the count window.

The whole sequence, power-up, counts at codes 6 and 25 and at the check code, tm falling and then a 10 kHz tone at the stored code, was run as one transient at tt, ss_cold and ff_hot with the drawn cells. Its counts lie within one count of counts started from an operating point, and it stores the same code (`make sequence` on 4b10d5f, doc/runs/sequence.md).

If the tenth edge has not arrived after 4095 clocks, the counter sends the saturated count 4095, which is never converted. The ring frequency is

    f = 8 x 16 MHz / count

so 92.7 kHz reads as a count of 1381.

| frame bit | contents |
|---|---|
| 1 | start bit, 1 |
| 2 to 13 | count, MSB first |
| 14 | even parity of the count |

sdo and done change on rising clk edges and are strobed by the tester at falling edges. The tester drives start and rst_n at falling clk edges, from 2 ns early to 5 ns late at the pins, and strobes with 5 ns setup and 2 ns hold.

## Trim

### Code law

Each `ota` has a base slice of 29.6 Gm units, a test slice of 0.4 units and code slices of 1, 2, 4, 8 and 16 units, all degenerated with the same factor. Gm, and with it fp, is proportional to (30 + code), so the pole frequency is a straight line in code. The reach is 0.68 to 1.39 of the code-14 value, against a spread of 1/(RC) of 0.768 to 1.353 of nominal over the corners (design review R8). The sign-off holds Gm within 0.91% of the law over all 32 codes (row ota_code_law, CI). At tt the untrimmed f3db runs from 66.20 kHz at code 0 to 134.62 kHz at code 31 (sweeps), a ratio of 2.03 against 61/30.

The count is inversely proportional to the ring frequency, so it falls as the code rises.

![model count against code](plots/counts.png)

Model tester count at every code at 27 C, at each corner's process, supply and passives (sweeps).

### Tester procedure

The procedure is `tester.trim` of the `kaupass` package, targeting a counted ring frequency of 92.7 kHz:

1. Counts are read at codes 6 and 25 and converted to frequency, and the frequency is fitted as a straight line in code.
2. The code nearest to the target on that line is taken and clamped to 0 to 31. A code clamped this way is flagged.
3. One more count is read at that code. If the measured frequency plus or minus one fitted step lies nearer the target, the code moves by one.

The readings are checked in code order, and the higher code must read lower by more than 2 counts. A bad frame, a saturated count or equal or reversed counts stop the procedure with an error.

### Worked example

The model bench at tt read the following counts (model, f815f49).

| step | reading | result |
|---|---|---|
| count at code 6 | 1737 | 73.690 kHz |
| count at code 25 | 1137 | 112.577 kHz |
| fit | | 2046.7 Hz per code, 61.410 kHz at code 0 |
| code for 92.7 kHz | | 15.29, so 15 |
| check count at code 15 | 1390 | 92.086 kHz, 0.61 kHz below the target |
| neighbours | | 90.04 kHz at code 14 and 94.13 kHz at code 16 are both farther, so the code stays |
| stored code | | 15 |

The transistor trim bench chose the same code 15 at tt (CI). Its counts at codes 6 and 25, 1733 and 1132 (record Reference counts, Results), give 2063.9 Hz per code and a fitted code of 15.13.

## The model

The `ota` cell has a Verilog-A model (`ota.va`), compiled by OpenVAF. It holds the code law, the test slice and its crossing in test mode, the output admittance, one parasitic pole and a cubic term of the input stage. The model bench fits its parameters from one transistor `ota` (extracted) on its own bias cell at code 14, at the corner's temperature. It then builds the biquad from four model cells on the extracted capacitor bank, trims it by the tester procedure on the model's own counts and compares its f3db with one transistor AC at the model's code. Note that this bench trims at the corner's own temperature (-40 C at ss_cold, 125 C at ff_hot), so its codes differ from the sign-off's codes, which are chosen at 27 C.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| temperature (C) | 27 | -40 | 125 |
| gm14, Gm per side at code 14 (uS) | 6.967 | 6.250 | 7.653 |
| gtest, test slice alone (uS) | 0.0612 | 0.0564 | 0.0653 |
| go, output conductance (nS) | 3.21 | 3.07 | 5.50 |
| fpole (MHz) | 56.67 | 42.69 | 65.41 |
| k3 (per V^2) | -0.838 | -2.008 | -0.407 |
| cin, differential (fF) | 105.8 | 110.2 | 105.2 |
| cout, differential (fF) | 17.3 | 17.5 | 17.6 |
| counts at codes 6 and 25 | 1737, 1137 | 2202, 1442 | 1383, 905 |
| check count | 1390 | 1391 | 1383 |
| model's code | 15 | 27 | 6 |
| model fp (kHz), Q, fz (kHz) | 92.28, 0.803, 503.5 | 92.25, 0.804, 502.5 | 92.76, 0.803, 507.0 |
| model f3db (kHz) | 99.865 | 99.862 | 100.37 |
| transistor f3db at that code (kHz) | 99.449 | 98.801 | 99.744 |
| model_f3db, error (%) | 0.42 | 1.07 | 0.62 |

Every figure is from the model run (f815f49). The CI run on 67efa0c gave the same codes and model figures, and transistor f3db within 0.01 kHz of them, so errors of 0.43, 1.08 and 0.63%. The row model_f3db (at most 3%) was met at all three corners. The fitted pole agrees with the ota second pole of the sign-off (56.8, 41.4 and 65.8 MHz, CI) within 1.3 MHz.

The long records run on the model (sweeps, record Model sweeps). The model is trimmed at 27 C there, like the sign-off, and refitted at every temperature.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model's code, trimmed at 27 C | 15 | 29 | 4 |
| sign-off's code at 27 C, transistors (CI) | 15 | 28 | 4 |
| model f3db at -40, 27 and 125 C (kHz) | 102.46, 99.86, 94.53 | 103.32, 101.22, 96.22 | 103.30, 100.37, 94.77 |
| sign-off f3db at -40, 27 and 125 C (kHz, CI) | 102.22, 99.44, 93.94 | 100.63, 98.77, 94.01 | 102.73, 99.84, 94.42 |
| model counts at codes 6 and 25, 27 C | 1737, 1137 | 2247, 1471 | 1306, 855 |
| attenuation at 503 kHz at -40, 27 and 125 C (dB) | 54.0, 63.5, 49.1 | 52.1, 58.3, 51.7 | 51.6, 62.5, 49.8 |
| attenuation at 1.004 MHz, -40 to 125 C (dB) | 31.7 to 32.2 | 31.7 to 32.2 | 31.7 to 32.2 |
| least attenuation from 500 kHz to 2.5 MHz, -40 to 125 C (dB) | 29.90 | 29.89 | 29.92 |
| THD at 200 mVpp, code 0, model (dBc) | -56.3 | -45.9 | -65.1 |
| THD at 300 mVpp, code 0, model and transistor (dBc) | -49.0 and -48.3 | -38.3 and -23.3 | -57.9 and -57.8 |

Where the model's code is the sign-off's (tt and ff_hot), the model's f3db lies 0.2 to 0.6% above the transistors at all three temperatures. Its counts lie 0.2 to 0.8% above those of the transistor trim bench (record Reference counts, Results). At ss_cold the fitted code lies near a half step (28.44 on transistors, 28.59 on the model), so the model's code there is one above the sign-off's. Over all 32 codes the model drifts by +2.0 to +3.1% at -40 C and by -4.9 to -5.6% at 125 C against 27 C, so the trim code barely changes the drift.

![model f3db drift](plots/drift.png)

Model f3db against temperature at the model's own 27 C code, at each corner's process, supply and passives, with the limits of the specification's drift row (sweeps).

The stop-band figures are the model's, at the model's 27 C code and without the buffer. The least attenuation lies at the top of the band, 2.38 MHz, where the biquad flattens toward (fp/fz)^2.

At 200 mVpp the model's THD lies within 1.8 dB of the sign-off's THD rows at code 0, and at 300 mVpp within 0.7 dB of the transistor filter at tt and ff_hot. At ss_cold the transistor filter clips above 200 mVpp, because the degenerated slices steer their whole tail current at about 150 mV peak at 1.62 V, -40 C and code 0 (note Model THD above 200 mVpp at ss_cold). The model has a cubic term only, so its THD curve holds up to 200 mVpp at ss_cold.

## Counter implementation

`osc_counter` is run through the kit's stock OpenROAD flow on the sky130hd standard cells, from synthesis to the routed and extracted layout, and timed at the slow and the fast corner with a 5% derate.

| figure | value | corner | specification's limit |
|---|---|---|---|
| violations: DRC, antenna, slew, capacitance and fanout | 0 | both | at most 0 |
| setup slack | 23.336 ns | ss_100C_1v60 | at least 0 |
| hold slack | 0.113 ns | ff_n40C_1v95 | at least 0 |

The figures are from the flow run on the tree of commit f815f49, and the CI run gave the same. The clock is 62.5 ns with 0.5 ns of setup and 0.1 ns of hold uncertainty, and hold is repaired to a margin of 0.1 ns. `osc` is asynchronous to clk and enters a two-flop synchroniser, so it is a false path.

## Layout and area

`ota` and `capbank` are drawn by Magic scripts and signed off on their own, with zero DRC errors in the kit's KLayout deck and in Magic's full rules and LVS matched (CI). The other analog cells are not drawn yet.

| cell | size (um) | area (um2) | budget (um2) | |
|---|---|---|---|---|
| `ota` | 223.1 x 329.7 | 73,566 | 40,000 | 1.84 times the budget |
| `capbank` | 172.7 x 149.6 | 25,844 | 30,000 | within |

The areas are the `area_um2` figures of the cells' own sign-off runs in the CI run. The filter takes four `ota` cells and one `capbank`.

![ota layout](../cells/ota/ota.png)

`ota`: from the bottom, sinks, three rows of tail stacks, the degeneration resistors, the input row, the PMOS and the NMOS rows.

![capbank layout](../cells/capbank/capbank.png)

`capbank`: 13 rows of 18 MIM units inside one ring of dummies, point-symmetric about the centre.

## Open items

The pending list of the sign-off holds three rows:

| row | where | figure | limit | best figure |
|---|---|---|---|---|
| ota_gain | ff, 1.62 V, res and cap low, 125 C (a crossing of the specification's ranges) | 52.4 dB | at least 60 dB | 60.8 dB with a regular-Vt `cp` diode and wider fold sources, drawn, where the second pole at ss_cold falls to 39.56 MHz against its 40 MHz row (third of three recorded attempts, not taken) |
| function_compression (project row) | ss_cold, code 28, 10 kHz and 500 kHz tones of 200 mVpp each at the source | -1.31 dB | -0.5 to 0.5 dB | -0.30 dB at tt and -0.06 dB at ff_hot (CI) |
| function_thd_two_tone (project row) | the same two-tone run | -28.1 dBc at ss_cold, -37.9 dBc at tt | at most -40 dBc | -64.2 dBc at ff_hot (CI) |

The two project rows wait for G_in's range to be widened (design review R19, note A stop-band tone compresses the passband).

The CI run met the model and flow rows in a whole `signoff run`, and its planted model fault (the bit1 slice's tails on the bit0 gate) failed model_f3db at tt (7.6%) and ff_hot (4.4%).

Stretch rows and figures that the specification does not hold:

- THD at ss_cold, code 0, is -47.7 dBc against the stretch of -50 dBc. The row of -40 dBc is met. The ota HD3 there is -47.6 dBc against -47 dBc.
- At 300 mVpp, code 0, the transistor THD at ss_cold is -23.3 dBc, where the model gives -38.3 dBc and where tt and ff_hot read -48.3 and -57.8 dBc (sweeps). The integrators clip there (note Model THD above 200 mVpp at ss_cold), so the filter has no margin above 200 mVpp at ss_cold.
- The drawn `ota` takes 1.84 times its area budget, and its tail top devices sit at the ends of the input row, so the degeneration source nets carry 27 to 59 fF where design review R18 estimated 13 fF. A rework that put them beside their pair and reached 56,170 um2 was not taken, because the filter's runs failed with it for a cause not yet found.
- The swap lags by 3.8 ns at ss_cold, code 31, against the 3 ns it was sized for.
- The comparator's threshold with offset is about 4.2 mV at 3 sigma against the 3 mV of the plan.
- The buffer's degenerated DDA pairs hold its GBW at 5.0 to 7.9 MHz at the three corners (CI), against the plan's 10 MHz. Its output noise is 33 to 35 uVrms with an ideal bias (cells/buffer/README.md).
- Over mismatch at ss_cold the chain's THD reaches -40.02 dBc at code 0, set by node B (-40.3 dBc in that sample), where the row is -40 dBc. The integrators' distortion over mismatch has not been analysed yet.
- The trip point of the power-up boost in `bias` over mismatch has not been run.
- The stop band beyond the zero is held at about 30 dB by the biquad's own floor (see The model).
