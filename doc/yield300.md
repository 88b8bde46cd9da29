# Yield agreement at 300 samples

The yield row judges eight figures of each mismatch sample at tt and 1.08 V: the gain and bandwidth of both gains and the differential and common-mode phase margins of both gains. The tool predicts the yield from its own samples, as a pass count and as a model estimate, the share of a multivariate normal fitted to the eight figures that meets every limit. An independent run checks the prediction with plain ngspice on other seeds. The least normalised margin, the search's objective, is not compared, because the least of several margins overstates a joint yield.

At the specification's limits every sample passes, so a comparison there cannot show an error of the prediction. Two sets of limits are therefore tightened on one figure, to yields near 50 and near 80 percent, and a third on two figures for the hand calculation.

This page is written by `make yield300` (`geometrysizer yield300`).

## Runs

| Side | Seeds | Models | Decks | Reader |
|---|---|---|---|---|
| tool | 1001 to 1300 | the tool's header of tt_mm, composed from the section's files | the loop deck with the yield post script, ten samples a process by `setseed` and `reset` | `yield_post.py` |
| independent | 5001 to 5300 | `.lib sky130.lib.spice tt_mm` | `closed.sp` and `loop.sp`, each in a process of its own with `.option seed` | `benches/independent/reader.py` |

Both sides read the same netlist files and neither carries a layout allowance. The 300-seed runs have not been made yet.

## Limit sets

The sets were computed from the tool's 40-seed run (seeds 1001 to 1040), `geometrysizer evaluate design/sizes.json --jobs 3 --runs build/runs/yield300/tool40` at 5927bae-dirty, and written to this page before either 300-seed run started. That run put the least normalised margin on gain_g13_db, so that figure is tightened. Every figure that a set does not name keeps the specification's limits.

| Set | Figure | Limit | Mean and sigma over the 40 seeds | Rule |
|---|---|---|---|---|
| near_50 | gain_g13_db | at most 22.4701 | 22.4701, 0.0733 | the mean |
| near_80 | gain_g13_db | at most 22.5317 | 22.4701, 0.0733 | 0.84 sigma above the mean |
| hand | gain_g13_db | at most 22.5317 | 22.4701, 0.0733 | 0.84 sigma above the mean |
| hand | pm_g4_deg | at least 61.9005 | 62.5463, 0.7688 | 0.84 sigma below the mean |

The hand point adds pm_g4_deg, the figure whose correlation with gain_g13_db over the 40 seeds lies nearest zero (+0.028).

