# buffer

The buffer is a two-stage Miller op-amp with a differential difference (DDA) input, wired inside the cell in unity gain, that drives the ADC sampling network from node B of the biquad. The input pair (MN1, MN2) senses inp and inn, and an identical feedback pair (MN3, MN4) senses the outputs with crossed drains, so the differential output follows the differential input and the gain is set by the match of the two pairs. Both pairs are nfet_01v8_lvt with W/L 8/0.5, which loads node B with about 12 fF per side. Each pair sees the whole differential signal rather than the difference, so each device has a 12 kohm res_high_po resistor in its source, under a shared tail. Undegenerated, a pair steered nearly all of its 10 uA tail at 150 mV, and a mismatch sample with a few percent between the two tails compressed one side of the output (doc/failures/thd-mismatch-offset.md). With the resistors, a pair at 150 mV carries about 8 and 2 uA, and the shared tail keeps the tail noise in the common mode. The resistors drop 60 mV at 5 uA.

The first-stage load on each side is a fixed share of 2.5 uA, copied from the ib diode, and a share of 7.5 uA copied from the control diode MPY. Two long lvt sense pairs compare outp and outn with vcm (a DDA common-mode loop) and set that diode current, so the output common mode sits at vcm. The fixed share is kept under the input pair share on purpose: with both outputs at vss the sense and feedback pairs are off, and only then does the input pair pull the first stage down and restart the outputs.

Each output is a pfet_01v8_lvt common-source stage (W/L 16/0.5, 50 uA) with an NMOS sink. Miller compensation is a 0.8 pF cap_mim_m3_1 in series with a res_high_po nulling resistor of about 3.6 kohm, which puts the zero in the left half plane. Every PMOS is lvt, since pfet_01v8 needs more than 1.2 V of Vsg at ss and -40 C.

## Ports

| port | direction | description |
|---|---|---|
| inp, inn | in | node B of the biquad, common mode vdd/2 within 50 mV |
| outp, outn | out | to the ADC sampling network and the comparator, common mode vcm |
| vcm | in | output common-mode reference, vdd/2 |
| ib | inout | bias current drawn out of the pin by the bias cell, 10 uA at tt, into a diode-connected PMOS |
| vdd, vss | supply | 1.62 to 1.98 V |

## Bias and levels

| item | tt | ss_cold | ff_hot |
|---|---|---|---|
| ib pin voltage at 10 uA | 1.21 V | 0.84 V | 1.63 V |
| supply current, ib included | 163 uA | 152 uA | 176 uA |
| output common mode against vcm | -5 mV | -6 mV | -4 mV |
| input capacitance per side, differential drive | 11.6 fF | 12.0 fF | 11.3 fF |

The bias sink must stay in compliance down to the ib pin voltage above. Currents at tt are 10 uA in each DDA tail, 5 uA in each sense tail, 10 uA in the ib diode, 11 uA in the NMOS reference and 52 uA in each output stage.

## Results

benches/buffer.sp and benches/stability.py load the buffer with the ADC network of benches/adc_load.spice (kit transmission gate and 2 pF MIM per side) and with the comparator in its off state, which ties its 2 pF coupling capacitors to vss through the hold switches. In benches/buffer.sp the bias is 10 uA from an ideal current source; in benches/stability.py it comes from the `bias` cell (6.6 uA at ss_cold, 15 uA at ff_hot).

Figures of the degenerated DDA, 2026-12-24: the buffer rows from `signoff sim` of benches/buffer.sp under a private configuration that adds that deck to signoff/kaupass.toml, the phase margins from `signoff sim signoff/kaupass.toml stability`.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain at 10 kHz (dB) | -0.023 | -0.003 | -0.038 |
| loop unity frequency, GBW, ideal 10 uA (MHz) | 6.59 | 5.75 | 7.20 |
| loop unity frequency, GBW, bias cell (MHz) | 6.59 | 4.95 | 8.32 |
| differential phase margin, bias cell (deg) | 74.8 | 75.6 | 74.8 |
| common-mode phase margin, bias cell (deg) | 64.9 | 68.3 | 62.7 |
| output noise, 100 Hz to 200 kHz (uVrms) | 41.0 | 41.3 | 42.9 |
| settling to 0.1% of a 100 mV kick, buffer output (ns) | 109 | 133 | 94 |
| settling to 0.1%, sampling capacitor (ns) | 109 | 136 | 95 |
| THD, 200 mVpp differential at 10 kHz (dBc) | -92.1 | -71.2 | -87.9 |
| supply current, ib included (uA) | 162 | 151 | 175 |

The degeneration costs a factor of about 2.2 in the Gm of each pair, hence the lower GBW, and the resistors and the lower Gm nearly double the output noise (22.6, 20.5 and 26.6 uVrms before). The undegenerated cut had GBW of 14.1, 15.9 and 14.4 MHz and THD of -75.2, -69.8 and -74.2 dBc.

Both loops are opened by symmetry, because the feedback pair is wired inside the cell. The input pair copies the feedback pair and the vcm side of each sense pair copies its output side, so the closed-loop response is H = T/(1+T) and T = H/(1-H). A series break (Middlebrook) was not possible without an extra port. The THD figure is a Fourier sum over exactly two periods of the output waveform, with the sampler running. On the undegenerated cut, a cross-check with ngspice's own fourier command on the last period gave HD3 of -73.5 dBc against -75.2 dBc from the Fourier sum, the difference being its coarse 200-point grid.

## Not yet done

- No mismatch run of the buffer alone. Its only mismatch figures are those of the whole chain in the thd bench. The gain at 10 kHz follows the match of the degeneration resistors and of MN1 to MN3 and MN2 to MN4.
- The ADC network is in track during the stability run. Hold leaves the output lighter and was not run.
- Crossings (slow and cold at 1.98 V, fast and hot at 1.62 V) were not run.
