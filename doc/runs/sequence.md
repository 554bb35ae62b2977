# Tester sequence

Every count of the trim bench starts from its own operating point. On the tester the counts follow each other in one power-up, with the code changed while tm is low and 100 us of wait before each count (datasheet, Test mode), and the filter carries the input signal once tm has fallen. This run simulates that whole sequence in one transient and compares its counts with counts started from an operating point (design review, Review of the drawn filter, R25).

## Bench

`benches/sequence.py` first counts at codes 6 and 25 and at the check code as the trim bench does, each in its own transient settled from the operating point, and takes the stored code by the tester procedure. It then runs one transient from the supply ramp:

- power-up for 80 us, then tm, the kick and the count at code 6
- code 25 set with tm low, 100 us of wait, and the count at code 25
- the check code set with tm low, 100 us of wait (even where the code stays), and the check count
- tm low 1 us after each count window
- a 10 kHz tone of 200 mVpp differential at the source, through 10 kohm a side, from 1 us after tm falls, at the stored code (set with the tone if the check moved it), recorded over one period after 100 us of settling
- the ADC load of the benches (`benches/adc_load.spice`) sampling at 1 MS/s from 10 us before the record

The windows are those of the trim bench. The 16 MHz clock is the smooth tester clock with 2 ns edges, gated around each window, and the run steps at most 20 ns. The check code of the transient is the one the counts from an operating point chose, because a tester cannot know it before the first two counts. The stored code is also taken from the transient's own counts, and the record says whether it is the same. Every frame is decoded and checked against the count that the osc and clk waveforms give, and a missing frame or a count off by more than one stops the bench. Every deck runs at the corner's own temperature, the counts from an operating point too.

## Command

    make sequence

The target runs `signoff sim runs/sequence.toml sequence --corner C` for each corner in parallel, each in its own folder under build/sequence, and writes this record by `tools/sequence_record.py`. runs/sequence.toml holds the three corners of the limits file, the drawn `ota` and `capbank` extracted as in the sign-off configuration, and three rows that hold each count difference within one count.

It ran on commit 4b10d5f on 2026-12-25.

## Results

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| temperature (C) | 27 | -40 | 125 |
| count at code 6, from an operating point | 1732 | 2189 | 1380 |
| count at code 6, sequence | 1733 | 2189 | 1380 |
| difference at code 6 (row: -1 to 1) | +1 | +0 | +0 |
| count at code 25, from an operating point | 1132 | 1444 | 897 |
| count at code 25, sequence | 1132 | 1444 | 897 |
| difference at code 25 (row: -1 to 1) | +0 | +0 | +0 |
| check code | 15 | 28 | 6 |
| check count, from an operating point | 1383 | 1367 | 1380 |
| check count, sequence | 1383 | 1366 | 1381 |
| difference at the check code (row: -1 to 1) | +0 | -1 | +1 |
| stored code | 15 | 27 | 6 |
| check code from the sequence's own counts | 15 | 28 | 6 |
| stored code from the sequence's own counts | 15 | 27 | 6 |
| the same stored code | yes | yes | yes |
| code during the tone | 15 | 27 | 6 |
| 10 kHz tone at the buffer output, differential peak (mV) | 99.90 | 99.80 | 99.78 |
| its gain from the source (dB) | -0.009 | -0.018 | -0.020 |
| time points of the sequence deck | 62223 | 61411 | 63440 |
| Newton iterations of the sequence deck | 158298 | 151584 | 165492 |
| ngspice minutes of the sequence deck | 7.1 | 6.4 | 7.4 |
| decks of the run | 4 | 4 | 4 |
| ngspice minutes of all its decks | 11.7 | 10.9 | 11.2 |
| run time, minutes | 11.8 | 11.1 | 11.3 |

signoff sim printed these lines on the rows:

- tt: row sequence_count_6, met on the schematic: 1 counts (at least -1, at most 1) at tt
- tt: row sequence_count_25, met on the schematic: 0 counts (at least -1, at most 1) at tt
- tt: row sequence_count_check, met on the schematic: 0 counts (at least -1, at most 1) at tt
- ss_cold: row sequence_count_6, met on the schematic: 0 counts (at least -1, at most 1) at ss_cold
- ss_cold: row sequence_count_25, met on the schematic: 0 counts (at least -1, at most 1) at ss_cold
- ss_cold: row sequence_count_check, met on the schematic: -1 counts (at least -1, at most 1) at ss_cold
- ff_hot: row sequence_count_6, met on the schematic: 0 counts (at least -1, at most 1) at ff_hot
- ff_hot: row sequence_count_25, met on the schematic: 0 counts (at least -1, at most 1) at ff_hot
- ff_hot: row sequence_count_check, met on the schematic: 1 counts (at least -1, at most 1) at ff_hot
