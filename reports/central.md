# Central cells

The central configuration holds inv_1 as imvt_f__inv_1 (fast), imvt_m__inv_1 (mixed) and imvt_s__inv_1 (slow), with imvt__tap_1, imvt__fill_1 and imvt__fill_2, which have no logic. The figures come from the edges and flavours benches (benches/edges.sp and benches/flavours.sp), which signoff runs in ngspice at every corner on the netlists that signoff extract writes, with the kit's combined models.

The figures below were made by `signoff run signoff/central.toml` on 2026-12-19 23:03 UTC, which ended SIGNOFF OPEN. This note was written at commit 19bdab3, from a clean tree.

Each delay runs from 50% of the input to 50% of the output, with a straight input ramp of 0.1 ns from 20 to 80% and a 10 fF load, and is the worst over side states. The band of an arc is abs(rise - fall) / max(rise, fall) of its worst rise and fall, and a cell's band is the worst over its arcs. Mean leakage is the supply voltage times the supply current at DC with the inputs at the rails, averaged over every input vector. Input capacitance is the charge drawn from the input source over a full edge divided by the swing, rise and fall averaged, with the 10 fF load on the output, and the largest over side states.

| corner | process | supply | temperature |
|---|---|---|---|
| tt | tt | 1.80 V | 25 C |
| ss | ss | 1.60 V | 100 C |

## Cells

| corner | cell | worst rise (ps) | worst fall (ps) | band (%) | band limit (%) | band met | mean leakage (pW) | input capacitance (fF) |
|---|---|---|---|---|---|---|---|---|
| tt | imvt_f__inv_1 | 93.3 | 86.8 | 6.9 | at most 10 | met | 170.5 | A 2.49 |
| tt | imvt_m__inv_1 | 94.4 | 92.1 | 2.4 | at most 10 | met | 164.8 | A 2.64 |
| tt | imvt_s__inv_1 | 116.8 | 102.7 | 12.1 | at most 10 | not met | 5.8 | A 2.71 |
| ss | imvt_f__inv_1 | 113.2 | 125.9 | 10.1 | at most 25 | met | 1288.9 | A 2.45 |
| ss | imvt_m__inv_1 | 114.9 | 129.8 | 11.5 | at most 25 | met | 1259.2 | A 2.60 |
| ss | imvt_s__inv_1 | 161.8 | 152.3 | 5.9 | at most 25 | met | 3.8 | A 2.63 |

## Mixed against fast

The leakage ratio is the mixed cell's mean leakage over the fast cell's, and the delay ratio the mixed cell's worst arc (the larger of its worst rise and worst fall) over the fast cell's.

| corner | function | leakage ratio | limit | met | delay ratio | limit | met |
|---|---|---|---|---|---|---|---|
| tt | inv_1 | 0.967 | at most 0.99 | met | 1.012 | at most 1.2 | met |
| ss | inv_1 | 0.977 | at most 0.99 | met | 1.031 | at most 1.2 | met |

## Rows not met

- imvt_s__inv_1 has a band of 12.1% at tt (at most 10).
