# Buffer over mismatch

Each DDA pair of the buffer carries the whole differential swing, so any current mismatch of the first stage, which the two pairs must balance, is taken on their curved transfer and comes out as a second harmonic. This record holds the buffer alone over fixed-seed mismatch samples at the cold corners, where the pairs curve most, with tt and the hot corners beside them.

## Bench

`benches/buffer_thd.sp` wires the buffer as in the top level: its current and vcm from the `bias` cell, the comparator on its outputs with tm low, and the ADC network of `benches/adc_load.spice` sampling at 1 MS/s. A clean 10 kHz tone of 200 mVpp differential drives node B at vdd/2. THD is taken from 100 held samples, one period of the tone, by `benches/buffer_thd_post.py`. The output offset is read at the settled operating point before the tone starts. Every device of the bias cell, the buffer and the comparator carries its mismatch.

## Command

    make buffer-mismatch

The target runs `signoff sim runs/buffer_mismatch.toml buffer_thd` at the corners below, nominal and 8 samples each, in build/buffer-mismatch, and writes this record by `tools/buffer_mismatch_record.py`.

It ran on commit 67efa0c on 2026-12-26.

## Results

| corner | conditions | THD nominal (dBc) | THD over the samples (dBc) | median | samples above -40 dBc | output offset (mV) | output common mode against vcm (mV) |
|---|---|---|---|---|---|---|---|
| ss_cold | ss, 1.62 V, -40 C, res and cap high | -77.8 | -81.7 to -51.1 | -62.6 | 0 of 8 | -4.0 to 9.4 | 9.6 to 20.2 |
| ss_high_1v98_m40 | ss, 1.98 V, -40 C, res and cap high | -84.9 | -84.0 to -56.0 | -67.2 | 0 of 8 | -3.8 to 9.9 | 13.2 to 23.7 |
| ss_low_1v62_m40 | ss, 1.62 V, -40 C, res and cap low | -77.3 | -83.8 to -52.1 | -63.1 | 0 of 8 | -3.7 to 8.7 | 10.9 to 21.6 |
| tt_1v62_m40 | tt, 1.62 V, -40 C | -82.0 | -80.3 to -53.2 | -64.3 | 0 of 8 | -3.7 to 8.9 | 5.6 to 15.9 |
| tt_1v98_m40 | tt, 1.98 V, -40 C | -93.5 | -79.6 to -57.9 | -68.9 | 0 of 8 | -3.4 to 9.2 | 8.3 to 18.6 |
| tt | tt, 1.8 V, 27 C | -85.7 | -82.2 to -60.2 | -70.2 | 0 of 8 | -3.7 to 8.4 | -1.8 to 8.6 |
| ff_hot | ff, 1.98 V, 125 C, res and cap low | -80.5 | -84.4 to -68.3 | -76.8 | 0 of 8 | -5.2 to 8.3 | -8.8 to 2.7 |
| ff_low_1v62_125 | ff, 1.62 V, 125 C, res and cap low | -90.3 | -94.2 to -66.1 | -76.7 | 0 of 8 | -4.0 to 7.6 | -8.4 to 2.2 |

The output offset and common mode columns span the samples.
