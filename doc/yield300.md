# Yield agreement at 300 samples

The yield row judges eight figures of each mismatch sample at tt and 1.08 V: the gain and bandwidth of both gains and the differential and common-mode phase margins of both gains. The tool predicts the yield from its own samples, as a pass count and as a model estimate, the share of a multivariate normal fitted to the eight figures that meets every limit. An independent run checks the prediction with plain ngspice on other seeds. The least normalised margin, the search's objective, is not compared, because the least of several margins overstates a joint yield.

At the specification's limits every sample passes, so a comparison there cannot show an error of the prediction. Two sets of limits are therefore tightened on one figure, to yields near 50 and near 80 percent, and a third on two figures for the hand calculation.

This page is written by `make yield300` (`geometrysizer yield300`).

## Runs

| Side | Seeds | Models | Decks | Reader |
|---|---|---|---|---|
| tool | 1001 to 1300 | the tool's header of tt_mm, composed from the section's files | the loop deck with the yield post script, ten samples a process by `setseed` and `reset` | `yield_post.py` |
| independent | 5001 to 5300 | `.lib sky130.lib.spice tt_mm` | `closed.sp` and `loop.sp`, each in a process of its own with `.option seed` | `benches/independent/reader.py` |

Both sides simulated the same files, the netlists that the tool wrote from `design/sizes.json` (sha256 of the five cells f36e3e562106, the same as the committed `cells/`). The layout allowance is off on both sides, because the tool has none today. The independent side shares no code with the tool: its header, runner and reader are in `benches/independent/`, and it uses only the bench decks.

| Run | Command | Commit | Finished (UTC) | CPU |
|---|---|---|---|---|
| tool, 40 seeds | `geometrysizer evaluate design/sizes.json --jobs 3 --runs build/runs/yield300/tool40` | 6369b23 | 2026-12-22 05:21 | 6 min |
| tool, 300 seeds | `geometrysizer evaluate design/sizes.json --samples 300 --jobs 3 --runs build/runs/yield300/tool300` | 6369b23 | 2026-12-22 05:39 | 36 min |
| independent, 300 seeds | `python3 benches/independent/run.py --seeds 5001:5300 --cells build/runs/yield300/tool300/cells --sets build/runs/yield300/sets.toml --jobs 3` | 6369b23 | 2026-12-22 06:34 | 144 min |

`geometrysizer yield300` makes both tool runs through the evaluation behind `geometrysizer evaluate`, with the options that the commands in the table name, and starts the independent runner as a process of its own. The CPU time counts every ngspice and post-script process of a run.

## Limit sets

The sets were computed from the tool's 40-seed run (seeds 1001 to 1040), `geometrysizer evaluate design/sizes.json --jobs 3 --runs build/runs/yield300/tool40` at 6369b23, and written to this page before either 300-seed run started. That run put the least normalised margin on gain_g13_db, so that figure is tightened. Every figure that a set does not name keeps the specification's limits.

| Set | Figure | Limit | Mean and sigma over the 40 seeds | Rule |
|---|---|---|---|---|
| near_50 | gain_g13_db | at most 22.4701 | 22.4701, 0.0733 | the mean |
| near_80 | gain_g13_db | at most 22.5317 | 22.4701, 0.0733 | 0.84 sigma above the mean |
| hand | gain_g13_db | at most 22.5317 | 22.4701, 0.0733 | 0.84 sigma above the mean |
| hand | pm_g4_deg | at least 61.9005 | 62.5463, 0.7688 | 0.84 sigma below the mean |

The hand point adds pm_g4_deg, the figure whose correlation with gain_g13_db over the 40 seeds lies nearest zero (+0.028).

## Comparisons

Each side has 300 samples. The intervals are 95 percent Wilson intervals of the pass counts. The model estimate is fitted to the tool's 300 samples and counted over 1,000,000 draws, so its own sampling error is under 0.1 point. A comparison misses when the prediction and the independent yield differ by more than 10 points, or when their intervals do not overlap. The model estimate has no binomial interval of its own, so it misses once it lies outside the independent interval. Yields are in percent.

| Set | Tool pass count | Tool interval | Model estimate | Independent pass count | Independent interval | Count minus independent | Model minus independent | Result |
|---|---|---|---|---|---|---|---|---|
| spec | 300 (100.0) | 98.7 to 100.0 | 100.0 | 300 (100.0) | 98.7 to 100.0 | +0.0 | -0.0 | agree |
| near_50 | 146 (48.7) | 43.1 to 54.3 | 47.6 | 135 (45.0) | 39.5 to 50.7 | +3.7 | +2.6 | agree |
| near_80 | 221 (73.7) | 68.4 to 78.3 | 75.1 | 220 (73.3) | 68.1 to 78.0 | +0.3 | +1.8 | agree |
| hand | 175 (58.3) | 52.7 to 63.8 | 60.4 | 175 (58.3) | 52.7 to 63.8 | +0.0 | +2.0 | agree |

No comparison misses.

Every independent run finished and was read.

## Hand calculation

At the hand point gain_g13_db and pm_g4_deg are each tightened to 0.84 sigma inside their mean over the tool's first 40 seeds. Over the tool's 300 samples the two correlate at -0.038, so the joint yield of the two should be close to the product of their normal tails.

| Figure | Limit | Mean (300) | Sigma (300) | Distance to the limit in sigma | Normal tail |
|---|---|---|---|---|---|
| gain_g13_db | 21.81 to 22.5317 | 22.4752 | 0.0835 | 0.676 | 0.7505 |
| pm_g4_deg | at least 61.9005 | 62.6875 | 0.9400 | 0.837 | 0.7988 |

The product of the two tails is 0.7505 x 0.7988 = 0.5995. The model estimate of the two figures alone reads 0.6030, and with all eight figures 0.6035. Of the 300 independent samples, 175 pass both tightened limits (58.3 percent) and 175 pass every limit of the set.

## Figures of both sides

| Figure | Tool mean | Tool sigma | Independent mean | Independent sigma | Difference of means in standard errors |
|---|---|---|---|---|---|
| gain_g4_db | 12.0634 | 0.0883 | 12.0652 | 0.0913 | -0.24 |
| gain_g13_db | 22.4752 | 0.0835 | 22.4767 | 0.0841 | -0.23 |
| bw_g4_mhz | 57.2820 | 3.3268 | 57.0885 | 3.4929 | +0.70 |
| bw_g13_mhz | 21.8375 | 1.5204 | 21.7527 | 1.6397 | +0.66 |
| pm_g4_deg | 62.6875 | 0.9400 | 62.8029 | 1.0232 | -1.44 |
| pm_g13_deg | 71.3982 | 0.9476 | 71.4718 | 1.0378 | -0.91 |
| pm_cm_g4_deg | 61.5761 | 2.8454 | 61.7587 | 2.4874 | -0.84 |
| pm_cm_g13_deg | 60.3517 | 2.8726 | 60.5027 | 2.4879 | -0.69 |

