# Yield estimate

The yield row asks that at least 95 percent of 40 mismatch samples at tt and 1.08 V meet eight figures: the gain and bandwidth of each gain, the differential phase margin of each gain and the common-mode phase margin in each gain. signoff judges it with the yield bench, the loop deck run once per sample with a post script that prints each figure, its margin and `rows_pass`. The tool judges the same figures with the same deck and post script in `geometrysizer evaluate`, which is the objective of the search.

A true yield of 95 percent passes 38 of 40 samples only about two times in three, so a pass count cannot rank designs that all pass. The tool therefore reads a normalised margin for each figure, the distance of its mean to the nearer limit over its sample sigma, and takes the least of the eight as the objective. The estimated yield is the normal probability of that margin. The plain pass count of the 40 samples is printed beside it with its 95 percent Wilson interval, and the estimate is never compared with signoff in its place, because the least of several margins overstates a joint yield.

## Evaluation

`geometrysizer evaluate SIZES` writes the netlists of the sizes file and runs three groups of tasks on `--jobs` processes:

| Task | Setting | What it gives |
|---|---|---|
| samples | the yield row's corner (tt) at its supply (1.08 V), kit mismatch models, seeds 1001 to 1040 | the eight figures, their margins, the output offset of each gain and rows_pass, for every sample |
| corners | the five corners of the limits file at 1.2 V without mismatch | the closed, supply and loop benches, judged against every row they print |
| output current | sf_cold without mismatch | the quiescent current of each output NMOS in each gain, read from the device on the schematic |

Ten samples share one ngspice process (`--block` sets the count). Each sample calls `setseed` and `reset`, works in a folder of its own and ends with `destroy all`, and the post script then reads each folder as signoff's would. The row's corner, supply, count and limits are read from the limits file. The tool's seeds differ from signoff's (1 to 40), so a search cannot tune its design on the samples that judge it. `--first-seed` moves them.

An ngspice error in a sample names that sample and stops the evaluation, and so does a post script that exits non-zero, a figure that is missing, printed twice or not a number, and a `rows_pass` that disagrees with the eight figures against the limits. None of them reads as a pass or a zero.

Two constraints are printed beside the objective with their figure and margin:

| Constraint | Figure | Needed |
|---|---|---|
| offset rule | the least quiescent current of the two output NMOS devices at sf_cold, in either gain | the offset bound (mean plus 3 sigma of v(outp) - v(outn) over the samples of that gain) across the 1 kOhm load, plus half of the 0.3 mA signal peak, because at 5 MHz Cab drives the PMOS device as well |
| pm_cm at every corner | the least common-mode phase margin over the five corners and both gains | the limit of the pm_cm row, and the margin over the sample sigma of pm_cm in that gain |

The offset bound is taken from the tt samples at 1.08 V, because the evaluation runs no mismatch samples at sf_cold. Every sample's figures, the corner figures and the output currents are written to `evaluation.json` in the run folder.

## Comparison with signoff at the first sizing

Both runs used the committed netlists of the first sizing, as the schematic, at the specification's limits.

| Run | Seeds | Passed | 95 % interval |
|---|---|---|---|
| `geometrysizer evaluate design/sizes.json --jobs 6`, finished 2026-12-22 02:21 UTC | 1001 to 1040 | 40 of 40 | 0.912 to 1.000 |
| `signoff run signoff/line_driver.toml -v`, item yield/schematic, finished 2026-12-22 02:32 UTC | 1 to 40 | 40 of 40 (mean 1) | 0.912 to 1.000 |

The two counts are the same, so the difference lies inside the binomial interval and there is no miss. At the specification's limits every sample passes on both sides, so the agreement shows only that neither side counts a failure the other does not see. The agreement at tightened limits, where the yield lies between 30 and 80 percent, needs 300 samples a side and is not part of this page.

The tool's figures on its own seeds:

| Figure | Limit | Mean | Sigma | Least | Greatest | Normalised margin |
|---|---|---|---|---|---|---|
| gain_g4_db | 11.54 to 12.54 dB | 12.049 | 0.072 | 11.926 | 12.253 | 6.82 |
| gain_g13_db | 21.81 to 22.81 dB | 22.469 | 0.074 | 22.322 | 22.681 | 4.61 |
| bw_g4_mhz | at least 30 MHz | 68.43 | 4.27 | 56.94 | 77.30 | 9.01 |
| bw_g13_mhz | at least 10 MHz | 22.95 | 1.57 | 18.54 | 26.07 | 8.25 |
| pm_g4_deg | at least 45 deg | 65.30 | 0.82 | 63.60 | 67.44 | 24.65 |
| pm_g13_deg | at least 45 deg | 72.96 | 0.87 | 71.56 | 75.58 | 32.16 |
| pm_cm_g4_deg | at least 45 deg | 69.89 | 2.50 | 64.97 | 74.24 | 9.96 |
| pm_cm_g13_deg | at least 45 deg | 68.32 | 2.49 | 63.48 | 72.96 | 9.38 |

The objective is 4.61, at the upper limit of gain_g13, and the estimated yield from it is 0.999998. The constraints read as follows:

| Constraint | Figure | Needed | Margin |
|---|---|---|---|
| offset rule | 192.3 uA (gain 13.04, outn) | 272.6 uA for a 122.6 mV offset bound | -80.3 uA, a miss |
| pm_cm at every corner | 62.84 deg (ff_cold, gain 13.04) | 45 deg | 17.84 deg, 7.18 sigma |

The offset rule fails, as the first sizing's own table and the crossing study expected. It is the constraint the search must move, and it stays in the pending list. With `mult` written beside `m` the offset falls (the geometrysizer architecture, section Headroom), so this figure is read again after that repair.

## Same seeds

`geometrysizer evaluate design/sizes.json --jobs 2 --first-seed 1 --runs build/runs/evaluate_seed1` ran the tool on signoff's seeds, and `signoff sim signoff/line_driver.toml yield --schematic --corner tt --samples 40 --at vdd=1.08` ran the yield bench once per sample as the row does, both on 2026-12-22. Every one of the 19 printed figures of every one of the 40 samples is the same in both runs, in every printed digit. The loop with `setseed` and `reset` therefore draws the same mismatch as a process of its own with a seed option, and the tool's header is the one signoff composes for the row.

On these seeds the objective is 3.31, again at the upper limit of gain_g13, where the sigma of gain_g13_db reads 0.104 dB against 0.074 dB on the tool's seeds. The ratio of the two variances is 1.96, just past the 1.89 that bounds 95 percent of such ratios between two sets of 40 normal samples, so the objective of one design can move by about a third between seed sets. The search compares designs on common seeds, where this scatter is shared, but a margin read on one set of 40 seeds is not a yield to quote without the 300-sample run.
