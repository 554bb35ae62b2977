# A stop-band tone compresses the passband

Case: with a 10 kHz and a 500 kHz tone of 200 mVpp each at the source, the 10 kHz gain at the buffer output falls by 0.30 dB at tt and by 1.31 dB at ss_cold against the 10 kHz tone alone, and the 10 kHz tone's THD rises from -60.0 to -37.9 dBc at tt and to -28.1 dBc at ss_cold (`signoff sim signoff/kaupass.toml function` at tt and ss_cold, on the tree of 37521ce). The project rows `function_compression` (0.5 dB) and `function_thd_two_tone` (-40 dBc, the specification's THD limit) fail at those corners.

Cause: the zero is formed at node B through CX, so G_in sees both tones at their full size. Each input slice is linear over about I_tail times Rs, and the beta-multiplier makes I_tail proportional to absolute temperature, so the range shrinks at -40 C. At ss_cold the `ota` block bench gives HD3 of -47.6, -41.5 and -26.6 dBc at 100, 125 and 150 mV peak (design review R19). The third harmonic grows with the 500 kHz tone present, which a pure cubic term would not do, so the slices are driven into their higher-order range.

Fix: not yet made. G_in's range must be widened, by a temperature-flat I_tail times Rs (a CTAT share in the slice tails) or by more degeneration, with the code law and the noise rows held. Both rows stay in signoff/pending with their figures until then.
