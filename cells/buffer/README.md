# buffer

The buffer is a two-stage Miller op-amp with a differential difference (DDA) input, wired inside the cell in unity gain, that drives the ADC sampling network from node B of the biquad. The input pair (MN1, MN2) senses inp and inn, and an identical feedback pair (MN3, MN4) senses the outputs with crossed drains, so the differential output follows the differential input and the gain is set by the match of the two pairs. Both pairs are nfet_01v8_lvt with W/L 16/0.5, which loads node B with about 23 fF per side.

Each pair sees the whole differential signal rather than the difference, so each device has a 12 kohm res_high_po resistor in its source, under a shared tail that keeps the tail noise in the common mode. The pairs must also balance any current mismatch between the two first-stage loads, and they take it on their curved transfer along the swing, so a load mismatch comes out as a second harmonic in proportion to the pairs' curvature (doc/failures/thd-mismatch-offset.md, doc/failures/buffer-mismatch-cold.md). The tails therefore run 20 uA, which gives the resistors twice the range of a 10 uA tail and drops 120 mV across each at tt, and the loads are long. The bias is PTAT, so the range is least at -40 C.

The first-stage load on each side is a fixed share of 5 uA, copied from the ib diode, and a share of 15 uA copied from the control diode MPY, all lvt at L 2. Two long lvt sense pairs compare outp and outn with vcm (a DDA common-mode loop) and set that diode current, so the output common mode sits at vcm. The fixed share is kept under the input pair share on purpose: with both outputs at vss the sense and feedback pairs are off, and only then does the input pair pull the first stage down and restart the outputs.

Each output is a pfet_01v8_lvt common-source stage (W/L 16/0.5, 50 uA) with an NMOS sink. Miller compensation is a 1 pF cap_mim_m3_1 in series with a res_high_po nulling resistor of about 3.6 kohm, which puts the zero in the left half plane. Every PMOS is lvt, since pfet_01v8 needs more than 1.2 V of Vsg at ss and -40 C.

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
| ib pin voltage at 10 uA | 1.18 V | 0.81 V | 1.60 V |
| supply current, ib included | 185 uA | 174 uA | 194 uA |
| output common mode against vcm | +9.9 mV | +13.9 mV | +8.2 mV |
| input capacitance per side, differential drive | 22.7 fF | 23.0 fF | 23.3 fF |

The bias sink must stay in compliance down to the ib pin voltage above. Currents at tt are 19.4 uA in each DDA tail, 9.4 uA in each sense tail, 10 uA in the ib diode, 10.4 uA in the NMOS reference, 5.0 and 14.4 uA in the fixed and controlled load shares and 53.6 uA in each output stage.

## Results

benches/buffer.sp and benches/stability.py load the buffer with the ADC network of benches/adc_load.spice (kit transmission gate and 2 pF MIM per side) and with the comparator in its off state, which ties its 2 pF coupling capacitors to vss through the hold switches. In benches/buffer.sp the bias is 10 uA from an ideal current source; in benches/stability.py it comes from the `bias` cell.

The buffer rows are from `signoff sim runs/buffer_mismatch.toml buffer --corner tt,ss_cold,ff_hot` on 67efa0c, the phase margins and the loop unity frequency with the bias cell from the CI run on 67efa0c.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain at 10 kHz (dB) | -0.032 | -0.060 | -0.059 |
| loop unity frequency, GBW, ideal 10 uA (MHz) | 6.47 | 5.59 | 7.00 |
| loop unity frequency, GBW, bias cell (MHz) | 6.46 | 5.01 | 7.85 |
| differential phase margin, bias cell (deg) | 75.1 | 76.2 | 75.6 |
| common-mode phase margin, bias cell (deg) | 56.6 | 63.9 | 55.0 |
| output noise, 100 Hz to 200 kHz (uVrms) | 33.3 | 33.1 | 34.8 |
| settling to 0.1% of a 100 mV kick, buffer output (ns) | 107 | 132 | 122 |
| settling to 0.1%, sampling capacitor (ns) | 108 | 135 | 123 |
| THD, 200 mVpp differential at 10 kHz (dBc) | -87.2 | -80.2 | -84.5 |
| supply current, ib included (uA) | 185 | 174 | 194 |

At the eight crossings of doc/runs/crossings.md (`make crossings` on 67efa0c) the GBW with the ideal bias is 4.6 to 8.6 MHz, settling at the output takes at most 151 ns, THD is -78.5 to -99.0 dBc, and the phase margins with the bias cell are at least 72.7 degrees differential and 51.8 degrees common mode, the last at ff, 1.62 V, 27 C.

Both loops are opened by symmetry, because the feedback pair is wired inside the cell. The input pair copies the feedback pair and the vcm side of each sense pair copies its output side, so the closed-loop response is H = T/(1+T) and T = H/(1-H). A series break (Middlebrook) was not possible without an extra port. The THD figure is a Fourier sum over exactly two periods of the output waveform, with the sampler running.

## Mismatch

`make buffer-mismatch` runs the buffer alone as wired in the top level (bias cell, comparator with tm low, ADC network at 1 MS/s) on a clean 200 mVpp tone at node B, nominal and over eight fixed-seed samples, at the cold corners and crossings with tt and the hot corners beside them (doc/runs/buffer-mismatch.md). On 67efa0c every sample lies at or below -51.1 dBc, the worst at ss_cold, and the output offset spans -5.2 to 9.9 mV. Through the whole chain the project row `thd_mismatch_cold` holds THD at ss_cold over eight samples, which read -40.0 to -48.9 dBc at code 0 and -45.3 to -54.9 dBc at code 31 in the CI run on 67efa0c. Its worst sample is set by node B (doc/failures/buffer-mismatch-cold.md).

## Not yet done

- The ADC network is in track during the stability run. Hold leaves the output lighter and was not run.
