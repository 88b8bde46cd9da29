# Performance

## ngspice runner

Two costs of the batch ngspice runner are measured: the start of one ngspice process with each form of the tt model header, and the rate of mismatch samples when one process runs all of them against one process per sample. Every ngspice process is pinned to one core, and one runs at a time.

The figures below come from `geometrysizer performance --out doc/performance.md --folder build/performance/run`, run on 2026-12-21 20:23 UTC.

| Machine | Value |
|---|---|
| CPU (model name in /proc/cpuinfo) | AMD EPYC, 8 cores |
| Core of every run | 7 |
| ngspice | 45 |
| Load average at the start | 1.10 1.36 0.85 |

### Start time

The deck holds one native NMOS, one LVT NMOS, one LVT PMOS and one res_high_po, and runs one operating point. The same deck is run with `.lib sky130.lib.spice tt` and with the include list that the kit module composes from that section. The time is that of the whole process, from start to exit.

| Model header | Runs | Median wall time | Median CPU time |
|---|---|---|---|
| `.lib sky130.lib.spice tt` | 3 | 6.42 s | 6.41 s |
| include list | 5 | 0.234 s | 0.23 s |

The include list starts 27.5 times faster (ratio of the median wall times). Both headers give the same operating point in all 10 printed digits:

| Figure | .lib | include list |
|---|---|---|
| id_native_ua | -219.9109132 | -219.9109132 |
| id_nmos_ua | -18.58048206 | -18.58048206 |
| id_pmos_ua | -41.43161176 | -41.43161176 |
| i_res_ua | -464.9430203 | -464.9430203 |

### Mismatch samples

The deck is the drawn input_pairs cell (both native pairs and the dummies, 56 devices) with ideal 50 uA tails, ideal degeneration resistors of 4 kOhm and 1 kOhm, the inputs at 0.6 V and the drains at 0.93 V. Each sample runs one operating point and an AC sweep of 31 points, and prints the drain current difference (idiff_ua) and the transconductance at 100 kHz (gm_us). The header is the tt mismatch header at 27 C. The loop runs seeds 1 to 40 with setseed and reset in one process, and the separate runs give each seed to its own process as a seed option.

| Way | Processes | Wall time | CPU time | Samples per second |
|---|---|---|---|---|
| one process, setseed and reset | 1 | 2.56 s | 2.54 s | 15.6 |
| one process per sample | 40 | 10.3 s | 10.2 s | 3.89 |

The loop evaluates 4.0 times as many samples per second. Every one of the 40 values of both figures is the same in both ways, in all 10 printed digits. Over the samples, idiff_ua runs from -1.45622 to 2.80223 uA and gm_us from 854.89 to 855.13 uS.

This section is written by geometrysizer.performance from the run above.

## Layout check

The layout check reads one cell's GDS with the klayout module, joins its layers into nets, and judges the ring, the dummies, the sizes, the centroids and the metal over resistor bodies. The figures below come from one run on 2026-12-22 01:58 UTC (load average 0.53), each command pinned to core 5 by `taskset -c 5` and timed by `/usr/bin/time`, with KLayout 0.30.12 under `$PYTHON_EXE`.

| Command | Devices | Wall time | CPU time | Peak memory |
|---|---|---|---|---|
| `checks/layout_check.py input_pairs` | 104 fingers | 0.57 s | 0.56 s | 90 MB |
| `checks/layout_check.py feedback_array` | 240 units | 0.59 s | 0.58 s | 91 MB |
| `checks/layout_check.py input_pairs feedback_array` | both | 0.84 s | 0.84 s | |

The start of Python with the klayout module takes 0.13 s of it (`import klayout.db` alone, timed the same way). Each of the four planted faults of the check redraws both cells with `make layout` before the check runs, which took 7.6 s of wall time in one run of its own.

## Yield evaluation

`geometrysizer evaluate` runs the yield bench on 40 mismatch samples at tt and 1.08 V, ten samples to an ngspice process with `setseed` and `reset`, and the closed, supply and loop benches at the five corners. signoff's yield row runs the same deck once per sample, each in a process of its own with a seed option. Both were timed on 2026-12-22 between 02:25 and 02:32 UTC (load average 2.3 to 2.9 on 8 cores), each pinned to one core of its own with `taskset` and timed by `/usr/bin/time`, on the first sizing's netlists.

| Command | Samples | Processes | Wall time | CPU time |
|---|---|---|---|---|
| `taskset -c 5 geometrysizer evaluate design/sizes.json --jobs 1` | 40, with the five corners and the output current | 4 for the samples | 260 s | 259 s |
| the samples alone, from its progress lines | 40 | 4 | | 232 s |
| `taskset -c 6 signoff sim signoff/line_driver.toml yield --schematic --corner tt --samples 40 --at vdd=1.08` | 40 | 40 | 284 s | 282 s |

A sample costs 5.8 s of CPU in the loop and 7.0 s as a process of its own, so the loop does the same work in 0.82 of the time. signoff's figure includes its own work for each sample. The saving is small because a sample spends most of its time in the ten AC sweeps of 281 points, not in the start of ngspice. The five corners and the output current take 28 s of the evaluation. On the same seeds both ways give the same figures in every printed digit (Yield estimate, section Same seeds).

Each block ends its samples with `destroy all`. Without it, ngspice keeps every vector of every sweep, and one block of ten samples grew to 1.2 GB. With it, the whole evaluation peaks at 218 MB.

## Transient benches

The HD3 and MTPR benches were timed on the schematic netlists at commit 9b1de65, on 2026-12-22 between 05:12 and 05:17 UTC (the 15-minute load average at 05:26 was 9.6 on 8 cores), each with `signoff sim signoff/line_driver.toml BENCH --schematic -j 1`, so one ngspice process at a time, and timed by `/usr/bin/time`. The three commands ran side by side, unpinned.

| Bench | Runs | Wall time | CPU time | CPU time a run |
|---|---|---|---|---|
| hd3_g4 | 5 corners | 206 s | 151 s | 30 s |
| hd3_g13 | 5 corners | 204 s | 150 s | 30 s |
| mtpr | tt, both gains in one run | 101 s | 70 s | 70 s |

Together they take 6.2 CPU-minutes. An HD3 run simulates 4.6 us at a maximum step of 0.5 ns, and the MTPR run 5 us in each gain. The two class-AB fault entries re-run the HD3 benches at five corners, which took 180 and 183 s of CPU in the same way on the patched netlists, under the same load.

## Trial decks and drawn leaves

The evaluation now draws and extracts input_pairs and feedback_array for each run and simulates them in place of their schematics, and `--trial` runs the loop bench and the samples on the trial decks (Benches, section Trial decks). One 40-sample evaluation was run in each of the four forms on 2026-12-22 between 05:13 and 05:59 UTC, one ngspice process at a time (`--jobs 1`), on the first sizing's sizes file. The whole run's CPU time is that of `/usr/bin/time` over the process and its children. A loop sample's time is the CPU time of its block of ten samples from the evaluation's progress lines, divided by ten, so it includes the block's share of the start of ngspice and the post scripts. The machine was shared with other work, and the load average was 8.9 on 8 cores when the last run ended.

| Command | Commit | Leaves | Decks | One loop sample | 40 samples | Whole run |
|---|---|---|---|---|---|---|
| `geometrysizer evaluate design/sizes.json --schematic --jobs 1` | 384d98e | schematic | full | 6.5 s | 261 s | 315 s |
| `taskset -c 6 geometrysizer evaluate design/sizes.json --trial --schematic --jobs 1` | 76f15ff | schematic | trial | 2.0 s | 81 s | 123 s |
| `make evaluate JOBS=1` | 890f781 | extracted | full | 21.6 s | 864 s | 1009 s |
| `taskset -c 6 geometrysizer evaluate design/sizes.json --trial --jobs 1` | 76f15ff | extracted | trial | 3.8 s | 153 s | 244 s |

The drawn leaves cost 3.3 times the schematic's time on the full decks and 1.9 times on the trial decks. The trial decks take 0.18 of the full decks' time with the leaves extracted and 0.31 on the schematic. In single ngspice runs of the full loop deck with the extracted leaves at fs_hot, timed by `/usr/bin/time` at 06:00 UTC, KLU took the run from 8.3 s to 4.9 s of user time with the same figures in every printed digit. With the operating point of its gain as nodesets, each later operating point of that netlist needed no gmin stepping and took 0.08 s against 0.19 s (six operating points of gain 4 against one, with and without the nodesets). The whole run also holds the five corners, where the closed and supply benches keep their full sweeps, and the drawing and extraction of the two leaves, which took 7.8 s of CPU (12.6 s of wall time) in a run of its own.

On the same seeds the trial decks read every figure of the 40 extracted samples within 0.08 deg on the phase margins, 0.32 percent on the bandwidths and 0.004 mV on the output offset of the full decks, with the same pass count.

The tests added with the drawn leaves and the trial decks (`tests/test_trial.py`, `tests/test_leaves.py` and the sample-block tests of `tests/test_evaluate.py`) took 281 s of CPU (261 s of wall time) in a run of their own at commit 186fa5b. The whole `make test` took 563 s of CPU and 552 s of wall time at the same commit.
