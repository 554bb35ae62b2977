# kaupass Python package

The package turns the test-mode count frame into a trim code and measures the filter in the benches. It needs numpy and scipy, and its tests need pytest (`python3 -m pytest -q tests` from the project root).

## Count frame

`frame.decode(time, clk, sdo, done, vdd, first=False)` reads the frame of `osc_counter` from transient waveforms in volts. Every signal is compared with vdd/2, and sdo and done are sampled at each falling edge of clk, half a clock after the counter changes them. The frame is a start bit, the 12-bit count MSB first and an even parity bit, while done is high. A frame that does not match exactly raises `FrameError`, as does any input that is empty, of unequal length, not finite or with time running backwards. With `first=True` the first of several frames is decoded, and otherwise a second frame is an error.

The oscillation frequency is 8 x 16 MHz / count (`frequency_from_count`). A count of 4095 means the tenth edge did not arrive in time and is never converted.

## Trim procedure

`tester.trim(count_at, target=92.7e3, offset=1.0, codes=(6, 25))` runs the tester sequence with a callable that returns the count at a code:

1. The counts at codes 6 and 25 are read, and the pole frequency is fitted as a straight line in code.
2. The code nearest to target x offset is taken and clamped to 0 to 31.
3. One more count is read at that code. If the measured frequency plus or minus one fitted step is nearer the target, the code moves by one.

The readings are checked in code order, and the higher code must read lower by more than 2 counts. A bad frame, a saturated count, equal or reversed counts all raise `TrimError`. `fit_readings` applies the same checks and fit to readings given as a dict or a list of pairs in any order.

| field of `TrimResult` | meaning |
|---|---|
| code | chosen code, 0 to 31 |
| readings | (code, count) pairs in the order they were counted, check count last |
| slope, intercept | fitted pole frequency in Hz per code and Hz at code 0 |
| out_of_range | the fitted code for the target lies below 0 or above 31, so the code was clamped |
| target_hz | target after the offset |
| moved | -1, 0 or +1, the step taken after the check count |

Note that `out_of_range` is set as soon as the fitted code passes an end code, even by less than half a step.

## Measurements

| function | returns | notes |
|---|---|---|
| `f3db(freq, h)` | Hz | first fall of 3.0103 dB below the gain at the lowest frequency, linear in dB against log frequency |
| `fit_biquad(freq, h)` | `Biquad(fp, q, fz, k, residual)` | complex data only, Levy start and least-squares refine on relative error |
| `attenuation(freq, h, f_ref=1e3, f_stop=500e3)` | dB | positive when f_stop is below f_ref |
| `noise_rms(freq, density, f_low=100, f_high=200e3)` | Vrms | density in V/sqrt(Hz), integrated exactly on power-law segments |
| `thd(samples, fs, f0, harmonics=5)` | dBc | coherent records only, harmonics folded about fs/2 |
| `tone(time, v, f, periods)` | `Tone(amplitude, phase)` | last whole periods of the record, trapezoid rule on the given steps |
| `oscillation(time, v, threshold=0, start=None, stop=None)` | `Ring(period, crossings, amplitudes)` | rising crossings, half peak-to-peak of every cycle |
| `held_samples(time, held, begin, rate, track, count, f)` | `Held(moments, values, amplitude, phase)` | the held value 1 ns before each switch opens, tracking phases from begin on; the tone by a coherent DFT of a whole number of periods |
| `tone_thd(time, v, f, periods, orders=(2, 3, 4, 5))` | dBc | harmonics of a continuous record by `tone` over the same periods |

Every function raises `MeasureError` on garbled input or on data that cannot give the answer. The phase of `tone` belongs to amplitude x cos(2 pi f t + phase) with t the simulation time.

When h is complex, `attenuation` interpolates the complex response between frequency points, because the gain in dB bends too sharply beside the 510 kHz zero to be interpolated. Benches should still place points at exactly 1 kHz and 500 kHz.

A harmonic that folds onto exactly fs/2 is rejected by `thd`, because held samples there read the sampling phase and not the amplitude.

## Loop gains

`loop.py` measures phase margins from AC data. `loop_gain(h)` turns a closed-loop response H = T/(1+T) into T, for loops opened by symmetry as in the buffer. `double_injection(tv, ti)` gives the return ratio T = (Tv Ti - 1)/(Tv + Ti + 2) of a loop broken at one point and driven there once by a series voltage (`voltage_ratio`) and once by a shunt current (`current_ratio`), exact for any impedance on either side of the break.

`phase_margin(freq, t, check_hz=1e3, tolerance_deg=30)` unwraps the phase of T from the lowest frequency, never folding it into 0 to 360 degrees, and returns `Margin` with the margin at the unity crossing (the smallest where there are several). It raises where |T| starts below 1 or never falls to 1, where the phase at check_hz is more than tolerance_deg from 0 (positive feedback reads near 180 degrees), or where the gain falls through unity with the phase above 0. `worst(margins)` picks the smallest. `code_law(codes, gm)` gives the worst Gm error against (30 + code)/44 of the code-14 value and its code.

## Operating points

`spicelog.operating_point(deck, log)` tells from a deck and its ngspice log how the operating points were found: `transient` where the deck asks for settling by `optran 0 0 0 ...`, `newton` where Newton's method or gmin and source stepping found them. It raises `OperatingPointError` where ngspice fell back to a transient of its own after those failed, where a transient operating point failed, or where a deck that asks for settling never finished one. `check_run(folder)` reads `run.sp` and `run.log` of a signoff run folder.

`check_settled(values, reference=None)` takes the node A and B common mode, `bn` and `vcm` that a deck wrote (`read_operating_point`). Each node common mode must lie within 100 mV of vcm, and every value within 10 mV of a reference deck's where one is given.
