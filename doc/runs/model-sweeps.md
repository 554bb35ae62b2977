# Model sweeps

The sign-off trims the transistor filter once per corner and measures it at three temperatures. Records at every code and at every 5 C are too slow on transistors, so they are run on the `ota` model. The model bench fits the model's parameters from one transistor `ota` (extracted) on its own bias cell, builds the biquad from four model cells on the extracted capacitor bank and trims it by the tester procedure on the model's own counts. On that model we record:

- f3db at every code from -40 to 125 C in 5 C steps and at 27 C, with the model's parameters fitted again at every temperature, and the count at every code at 27 C (`model_drift`)
- THD at node B against amplitude, 50 to 400 mVpp differential at 10 kHz, at every code, sampled at 1 MS/s, at the corner's temperature (`model_thd`)
- attenuation from 500 kHz to 2.5 MHz against 1 kHz at the model's 27 C code, at -40, 27 and 125 C (`model_stopband`)

Two transistor benches run beside them. The sign-off's THD deck runs at 300 mVpp, code 0, at each corner, as a check of the model's THD curve above the 200 mVpp of the specification's rows (`thd`). The datasheet's transistor curves, the response at codes 0, 14 and 31 and the output noise at code 14, run at tt (`response`). Every transistor run simulates `ota` and `capbank` extracted and the other cells from their schematics.

## Command

    make model-sweeps SWEEP_JOBS=4

The target runs `signoff sim runs/model_sweeps.toml BENCH --corner C` for each of the 13 runs, four at a time, each in its own folder under build/model-sweeps/, and then `tools/collect_records.py`, which copies the tables and the printed figures into doc/runs/model/. It ran on commit f815f49 on 2026-12-25, on the 8-core machine beside other runs (the three model bench runs among them), with a clean tree at the start. The target took 16 min 49 s and ended with an error:

- `model_drift` failed at all three corners after fitting the model at every temperature, with `KeyError: 27.0`. The bench trims the model at 27 C, and the 5 C grid from -40 C does not hold 27 C, so no fit existed at the trim temperature. It wrote no drift, fit or count tables and printed no figures.
- `tools/collect_records.py` then stopped at the first log without a figure line (the failed `model_drift` at ff_hot), so the run wrote nothing into doc/runs/model/.

The other ten runs finished and printed their figures. Commit 91ae993 adds 27 C to the drift grid and makes the collector read figure lines that carry run parameters. The collector of f815f49 would have stopped at the `thd` logs too, whose figure lines carry the run's code and tone.

The target was then run again, whole, by `make model-sweeps SWEEP_JOBS=5` on commit 91ae993 on 2026-12-25, in a second clone of the repository on the same machine, with a clean tree at the start. It took 17 min 26 s, every run finished, and the collector wrote the records (doc/runs/model/). The ten runs that had finished on f815f49 wrote the same tables there, line for line, so every figure of those runs below holds for both commits.

After the buffer was changed on 4c742b3, the target was run a third time, whole, by `make model-sweeps SWEEP_JOBS=4` on commit 67efa0c on 2026-12-26, in a clean clone, and every run finished. The model's runs hold no buffer, and their tables (drift, counts, fits, THD and stop band) came out line for line as on 91ae993. The transistor runs, `thd` and `response`, changed. doc/runs/model/ now holds the records of the run on 67efa0c, and every figure below is from it.

## Results

### Drift

f3db of the model filter at the model's own 27 C code, with the model fitted again at every temperature, against the transistor sign-off (CI run on 67efa0c) at its own code:

| corner | model's code | sign-off's code | model at -40, 27 and 125 C (kHz) | sign-off at -40, 27 and 125 C (kHz) |
|---|---|---|---|---|
| tt | 15 | 15 | 102.46, 99.86, 94.53 | 102.22, 99.44, 93.94 |
| ss_cold | 29 | 28 | 103.32, 101.22, 96.22 | 100.63, 98.77, 94.01 |
| ff_hot | 4 | 4 | 103.30, 100.37, 94.77 | 102.73, 99.84, 94.42 |

- f3db falls steadily with temperature at every corner and stays inside the specification's drift row (85 to 115 kHz) and its stretch (92 to 108 kHz).
- Where the model's code is the sign-off's (tt and ff_hot), the model reads 0.2 to 0.6% above the transistors at all three temperatures.
- Over all 32 codes the drift against 27 C is +2.0 to +3.1% at -40 C and -4.9 to -5.6% at 125 C, so the code barely changes it.
- The model's f3db at the model bench's points agrees with that bench to the last digit (99.865 kHz at tt, code 15, 27 C, 99.862 kHz at ss_cold, code 27, -40 C, and 100.37 kHz at ff_hot, code 6, 125 C).

### Counts

The model's tester count at 27 C, against the transistor trim bench's counts at the fit codes (record Reference counts, Results):

| corner | model at codes 6 and 25 | transistors at codes 6 and 25 | fitted code, model and transistors | model at codes 0 and 31 |
|---|---|---|---|---|
| tt | 1737, 1137 | 1733, 1132 | 15.29, 15.13 | 2084, 1025 |
| ss_cold | 2247, 1471 | 2240, 1467 | 28.59, 28.44 | 2696, 1327 |
| ff_hot | 1306, 855 | 1303, 848 | 4.05, 4.00 | 1567, 770 |

The model counts 0.2 to 0.8% above the transistors. At ss_cold the fitted code lies near the half step, so that offset moves the model's code to 29, one above the sign-off's 28. The tester procedure applied to the count tables gives the codes that `model_drift` printed (15, 29 and 4), with no move after the check count.

### THD against amplitude

THD at node B of the model filter, 10 kHz through 10 kohm, sampled at 1 MS/s over one period, at each corner's own temperature. Code 0 is the worst code at every amplitude and corner, and code 31 reads 6.9 to 7.4 dB lower at every amplitude. The output amplitude is within 1.4 mVpp of the amplitude named.

| amplitude at node B (mVpp) | tt, 27 C (dBc) | ss_cold, -40 C (dBc) | ff_hot, 125 C (dBc) |
|---|---|---|---|
| 50 | -80.55 | -70.46 | -89.23 |
| 100 | -68.48 | -58.31 | -77.17 |
| 150 | -61.38 | -51.11 | -70.10 |
| 200 | -56.30 | -45.91 | -65.06 |
| 250 | -52.31 | -41.77 | -61.13 |
| 300 | -49.01 | -38.27 | -57.90 |
| 350 | -46.16 | -35.19 | -55.15 |
| 400 | -43.65 | -32.40 | -52.74 |

The curves rise by 12.1 to 13.5 dB for each doubling of amplitude, close to the 12 dB of a cubic term alone.

### Transistor check at 300 mVpp, code 0

The sign-off's THD deck (whole chain, THD from the ADC's held samples) at a 300 mVpp source, against the model at node B:

| corner | transistor THD (dBc) | held samples (mVpp) | model at 300 mVpp (dBc) | model minus transistor (dB) |
|---|---|---|---|---|
| tt | -48.33 | 300.4 | -49.01 | -0.7 |
| ss_cold | -23.31 | 277.1 | -38.27 | -15.0 |
| ff_hot | -57.80 | 298.8 | -57.90 | -0.1 |

The deck settled its operating point by 100 us of transient at full supply, with node A's common mode at +7.7, -5.2 and +24.4 mV from vcm at tt, ss_cold and ff_hot. At 200 mVpp, code 0, the model lies within 1.8 dB of the sign-off's THD rows (-57.2, -47.7 and -65.0 dBc in the CI run on 67efa0c).

The ss_cold figure is far from the model. The note Model THD above 200 mVpp at ss_cold traces the difference to the integrators, whose degenerated slices steer their whole tail current at about 150 mV peak at 1.62 V, -40 C and code 0. The model, with only a cubic term fitted at 100 mV peak, does not follow that clipping, so its THD curve at ss_cold holds up to 200 mVpp only.

### Stop band

Attenuation of the model filter against 1 kHz at the model's 27 C code, from 503 kHz to 2.38 MHz on a grid of 40 points a decade:

| corner | code | temperature (C) | at 503 kHz (dB) | at 1.004 MHz (dB) | minimum (dB) |
|---|---|---|---|---|---|
| tt | 15 | -40 | 54.04 | 32.15 | 29.97 |
| tt | 15 | 27 | 63.53 | 31.99 | 29.94 |
| tt | 15 | 125 | 49.06 | 31.69 | 29.90 |
| ss_cold | 29 | -40 | 52.07 | 32.15 | 29.96 |
| ss_cold | 29 | 27 | 58.33 | 32.02 | 29.93 |
| ss_cold | 29 | 125 | 51.72 | 31.74 | 29.89 |
| ff_hot | 4 | -40 | 51.58 | 32.24 | 30.00 |
| ff_hot | 4 | 27 | 62.53 | 32.06 | 29.97 |
| ff_hot | 4 | 125 | 49.82 | 31.74 | 29.92 |

Every minimum lies at the top of the band (2.38 MHz), where the biquad flattens toward (fp/fz)^2. So the model reads 29.9 to 30.0 dB there, under the 30 dB that the specification sets at 500 kHz only. The model has no buffer. At 503 kHz and 125 C it reads 49.1 to 51.7 dB, where the transistor sign-off reads 50.1 to 51.0 dB at 500 kHz.

### Transistor curves at tt

`response` on the transistor filter, untrimmed codes, from the source to the buffer outputs into the ADC load in track:

| code | f3db (kHz) | deepest point of the notch | gain at 2 MHz (dB) |
|---|---|---|---|
| 0 | 66.20 | -77.1 dB at 336 kHz | -29.9 |
| 14 | 97.15 | -57.7 dB at 502 kHz | -30.2 |
| 31 | 134.62 | -56.5 dB at 670 kHz | -30.8 |

The output noise at code 14 is 78.07 uVrms from 100 Hz to 200 kHz.

### Failures

| run | commit | corner | result |
|---|---|---|---|
| `model_drift` | f815f49 | tt, ss_cold, ff_hot | failed, `KeyError: 27.0`, no tables |
| `tools/collect_records.py` | f815f49 | | stopped at the failed `model_drift` log, no records written |
| every other run | f815f49 | | finished, figures printed |
| every run and the collector | 91ae993 | tt, ss_cold, ff_hot | finished, records written |
| every run and the collector | 67efa0c | tt, ss_cold, ff_hot | finished, records written |
