# Yield estimate

The yield row asks that at least 95 percent of 40 mismatch samples at tt and 1.08 V meet eight figures: the gain and bandwidth of each gain, the differential phase margin of each gain and the common-mode phase margin in each gain. signoff judges it with the yield bench, the loop deck run once per sample with a post script that prints each figure, its margin and `rows_pass`. The tool judges the same figures with the same deck and post script in `geometrysizer evaluate`, which is the objective of the search.

A true yield of 95 percent passes 38 of 40 samples only about two times in three, so a pass count cannot rank designs that all pass. The tool therefore reads a normalised margin for each figure, the distance of its mean to the nearer limit over its sample sigma, and takes the least of the eight as the objective. The estimated yield is the normal probability of that margin. The plain pass count of the 40 samples is printed beside it with its 95 percent Wilson interval, and the estimate is never compared with signoff in its place, because the least of several margins overstates a joint yield.

## Evaluation

`geometrysizer evaluate SIZES` writes the netlists of the sizes file into its run folder, draws and extracts there every leaf that has a generator (input_pairs and feedback_array), and simulates the extracted leaves in place of their schematics, with an allowance in each bench's header for the leaves not drawn yet (First sizing, section Corners and crossings with the drawn leaves). `--schematic` runs every leaf from its schematic. The figures in the sections below were read on the schematic, before the leaves were drawn. The evaluation runs three groups of tasks on `--jobs` processes:

| Task | Setting | What it gives |
|---|---|---|
| samples | the yield row's corner (tt) at its supply (1.08 V), kit mismatch models, seeds 1001 to 1040 | the eight figures, their margins, the output offset of each gain and rows_pass, for every sample |
| corners | the five corners of the limits file at 1.2 V without mismatch | the closed, supply and loop benches, judged against every row they print |
| output current | sf_cold without mismatch | the quiescent current of each output NMOS in each gain, read from the device on the schematic |

Ten samples share one ngspice process, which runs in a folder of its own (`--block` sets the count). Each sample calls `setseed` and `reset`, works in a folder of its own and ends with `destroy all`, and the post script then reads each folder as signoff's would. The row's corner, supply, count and limits are read from the limits file. The tool's seeds differ from signoff's (1 to 40), so a search cannot tune its design on the samples that judge it. `--first-seed` moves them.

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
| `geometrysizer evaluate design/sizes.json --jobs 3 --runs build/runs/evaluate` (`make evaluate JOBS=3`), finished 2026-12-22 03:16 UTC | 1001 to 1040 | 40 of 40 | 0.912 to 1.000 |
| `signoff run signoff/line_driver.toml -v -j 4`, item yield/schematic, finished 2026-12-22 03:20 UTC | 1 to 40 | 40 of 40 (mean 1) | 0.912 to 1.000 |

The two counts are the same, so the difference lies inside the binomial interval and there is no miss. At the specification's limits every sample passes on both sides, so the agreement shows only that neither side counts a failure the other does not see. The agreement at tightened limits, where the yield lies between 30 and 80 percent, needs 300 samples a side and is the subject of the page Yield agreement at 300 samples (`make yield300`).

The tool's figures on its own seeds:

| Figure | Limit | Mean | Sigma | Least | Greatest | Normalised margin |
|---|---|---|---|---|---|---|
| gain_g4_db | 11.54 to 12.54 dB | 12.048 | 0.072 | 11.926 | 12.253 | 6.82 |
| gain_g13_db | 21.81 to 22.81 dB | 22.470 | 0.073 | 22.320 | 22.681 | 4.64 |
| bw_g4_mhz | at least 30 MHz | 57.38 | 3.04 | 50.83 | 62.83 | 9.02 |
| bw_g13_mhz | at least 10 MHz | 21.88 | 1.34 | 18.86 | 24.15 | 8.90 |
| pm_g4_deg | at least 45 deg | 62.55 | 0.77 | 61.26 | 64.27 | 22.82 |
| pm_g13_deg | at least 45 deg | 71.33 | 0.81 | 69.97 | 73.26 | 32.59 |
| pm_cm_g4_deg | at least 45 deg | 61.71 | 2.67 | 55.56 | 66.64 | 6.25 |
| pm_cm_g13_deg | at least 45 deg | 60.52 | 2.69 | 54.56 | 65.71 | 5.78 |

The objective is 4.64, at the upper limit of gain_g13, and the estimated yield from it is 0.999998. The constraints read as follows:

| Constraint | Figure | Needed | Margin |
|---|---|---|---|
| offset rule | 192.3 uA (gain 13.04, outn) | 240.8 uA for a 90.8 mV offset bound | -48.4 uA, a miss |
| pm_cm at every corner | 54.95 deg (ff_cold, gain 13.04) | 45 deg | 9.95 deg, 3.70 sigma |

The offset rule fails, as the first sizing's own table and the crossing study expected. It is the constraint the search must move, and it stays in the pending list. The offset bound in gain 4 is 34.0 mV.

The netlists of these runs write `mult` beside `m` and the kit symbols' junction areas on every kit transistor, and have the wider tail select devices (First sizing, section Operating point). On the netlists before that repair, the same run read an offset bound of 122.6 mV in gain 13.04 and a rule miss of 80.3 uA, because each group with `m` over 1 varied as one finger. The junction capacitance moved the dynamic figures: the mean of bw_g4_mhz fell from 68.4 to 57.4 MHz, pm_g4_deg from 65.3 to 62.6 deg and pm_cm_g13_deg from 68.3 to 60.5 deg, while the objective stayed at the upper limit of gain_g13 (4.61 before, 4.64 after).

## Same seeds

`geometrysizer evaluate design/sizes.json --jobs 3 --first-seed 1 --runs build/runs/evaluate_seed1` ran the tool on signoff's seeds, and `signoff sim signoff/line_driver.toml yield --schematic --corner tt --samples 40 --at vdd=1.08` ran the yield bench once per sample as the row does, both on 2026-12-22 on the netlists with `mult` and junction areas. Each of the 11 figures that `evaluation.json` holds for a sample (the eight figures, both offsets and rows_pass) is the same in both runs for every one of the 40 samples, in every printed digit. The loop with `setseed` and `reset` therefore draws the same mismatch as a process of its own with a seed option, and the tool's header is the one signoff composes for the row.

On these seeds the objective is 3.30, again at the upper limit of gain_g13, where the sigma of gain_g13_db reads 0.103 dB against 0.073 dB on the tool's seeds. The ratio of the two variances is 1.99, past the 1.89 that bounds 95 percent of such ratios between two sets of 40 normal samples, so the objective of one design can move by about a third between seed sets. The search compares designs on common seeds, where this scatter is shared, but a margin read on one set of 40 seeds is not a yield to quote without the 300-sample run.
