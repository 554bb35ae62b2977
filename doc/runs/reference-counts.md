# Reference counts

A count depends on the solver's step (design review R16). The trim bench counts with a smooth tester clock of 2 ns edges that puts no breakpoint in the step, and steps at most 20 ns. The reference drives the clk pin from a digital oscillator through a bridge with 2 ns ramps, whose edges are breakpoints, and a 250 MHz ramp on a spare node keeps the step at most 2 ns inside every window. Both count each fit code in its own transient from the operating point, with `convabsstep=10`, the drawn cells extracted, and the same netlist, code and temperature. The bench's setting stands only if it counts within one of the reference at all three corners.

## Command

    make reference-counts

The target runs `signoff run runs/reference_count.toml`, whose bench `benches/reference_count.py` prints count_6, reference_6, count_25, reference_25 and count_error_max at the three corners of the limits file. It ran on commit 5fdb3e3 on 2026-12-25 (the count decks are those of 3d42474 too), beside other runs. At tt and ff_hot the bench printed every figure. At ss_cold the reference count at code 25 had not finished when this was written, after 40 minutes, and the figures there were decoded from the saved waveforms of the finished decks by the tester procedure's own decoder (`kaupass.frame.decode`). The run was not watched to its end, so it has no verdict here. The ss_cold corner was then run alone, whole, by `make reference-counts REFERENCE_CORNER=ss_cold` on commit 9140592 on 2026-12-25 (its decks, netlist and header equal those of the run on 5fdb3e3 but for their folder), beside a two-core CI run: it printed count_error_max = 0, and its row count_step was met. Its reference counts took 34 and 30 minutes.

## Results

| corner | count at code 6, bench / reference | count at code 25, bench / reference | largest difference |
|---|---|---|---|
| tt | 1733 / 1732 | 1132 / 1132 | 1 |
| ss_cold | 2240 / 2240 | 1467 / 1467 | 0 |
| ff_hot | 1303 / 1303 | 848 / 848 | 0 |

A reference count took 1,175 to 3,277 s and 160,000 to 416,000 time points, against 65 to 150 s and 5,100 to 10,400 points for the bench's count of the same code.
