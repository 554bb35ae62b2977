# Model THD above 200 mVpp at ss_cold

The transistor check of the model's THD curve, the sign-off's THD deck at 300 mVpp and code 0, gave -23.4 dBc at ss_cold, where the model gives -38.3 dBc (`make model-sweeps` on f815f49, doc/runs/model-sweeps.md). At tt and ff_hot the two agree within 0.8 dB at 300 mVpp, and at 200 mVpp, code 0, the model is within 1.7 dB of the sign-off's THD rows at all three corners.

## Cause

The filter clips at its input. In a copy of the THD deck that also saved the integrator nodes (same run settings, on the tree of f815f49), node A carried 295 mVpp with -25.5 dBc of distortion and node B 278 mVpp with -23.2 dBc, so the distortion starts in the integrators and not in the buffer or the ADC load. The `ota` block bench with its input amplitude raised, on copies of the deck at ss_cold and code 0 (`signoff sim signoff/kaupass.toml ota --corner ss_cold`), gave an HD3 of:

| input, peak differential (mV) | HD3 (dBc) |
|---|---|
| 100 (the bench as committed) | -47.6 |
| 125 | -41.5 |
| 150 | -26.6 |

At 1.62 V and -40 C, code 0, the degenerated slices steer their whole tail current at about 150 mV peak. Every `ota` of the biquad sees about that amplitude at 300 mVpp, so each compresses hard. The model has only a cubic term, fitted at 100 mV peak, and its curve carries on smoothly.

## Fix

None in the circuit. The specification's THD rows hold at 200 mVpp, where the cell's HD3 row (-47 dBc at 100 mV peak) applies, and the datasheet states the model's THD curve as valid up to 200 mVpp at ss_cold. A saturating term in the model, fitted from a second amplitude, would follow the clipping. It was not made, because the specification asks the model for a cubic term and no row judges THD above 200 mVpp.
