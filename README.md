# geometrysizer

A programmable-gain line driver for SKY130 (sky130A), with the Python tool that sizes it. The driver is a fully differential inverting amplifier with two gains, 4 and 13.04, selected by the CMOS input `gain_hi`. It runs from 1.2 V (1.08 to 1.32 V, -40 to 125 C) and drives 1 kOhm differential with 1 pF on each output. It is the CMOS form of the BiCMOS driver in 'Power-saving integrated line drivers for broadband home networks' (sections 5.2 and 5.3).

The amplifier has two stages with Miller compensation. Two native NMOS input pairs, one for each gain, feed a folded cascode. Each pair has a tail source on each side and a degeneration resistor between its sources, bridged by a split MIM capacitor. The second stage is a class-AB push-pull stage. The class-AB drive reaches the PMOS output devices through Cab, so it acts only above 1/(2 pi Rab Cab), about 410 kHz. By hand from the sizes file and the kit's nominal models, Rab is about 194 kOhm (33.92 um of 0.35 um xhigh poly) and Cab about 2.0 pF (31.47 um a side). Below that frequency, and at DC, the PMOS devices carry a fixed current, and the linear output range can be smaller than the 0.6 Vpp of the HD3 rows. A common-mode loop holds the outputs at VDD/2, and the block carries its own constant-gm bias generator with a start-up circuit and its own VDD/2 reference, so it needs no external bias.

The block is built from two cells so that the loop bench can break the loop between them: `amp_core` (the amplifier) and `gain_network` (input and feedback resistors, feedback switches and the common-mode sense resistors). `line_driver` joins one of each. The matched structures are cells of their own: `input_pairs` holds both native pairs and `feedback_array` holds every resistor of the gain network, each as a common-centroid array with dummies at the row ends inside a substrate guard ring.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | differential input, common mode at VDD/2 within 50 mV, each into about 2 kOhm to the amplifier's virtual ground, so a source impedance adds to it and lowers the gain |
| outp, outn | output | differential output, common mode held at VDD/2 |
| gain_hi | input | 1 selects gain 13.04, 0 selects gain 4 |
| vdd | supply | 1.2 V nominal |
| vss | ground | substrate and ground |

## Use

On a fresh clone, these two commands do all the set-up. The first builds every netlist and layout from source and runs the sign-off; the second runs the tests.

```
make signoff
make test
```

Both make a Python virtual environment under `build/` first. The flow needs ngspice, Magic, Netgen, KLayout, a Python with the klayout module in `$PYTHON_EXE`, the sky130A PDK under `$PDK_ROOT` and the sign-off command `signoff`. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on the items listed in `signoff/pending`, each with its reason.

`.ci/run` is what CI runs: it checks the tools, builds, runs the layout check, `make test` and the whole sign-off, and prints the pending list.

Every size lives in `design/sizes.json`, which `python3 -m geometrysizer design` writes. The netlists of every cell are written from it by `python3 -m geometrysizer netlist` and committed in `cells/`. After a change of sizes, `make cells` refreshes them, and sign-off compares the committed files with freshly written ones. The Magic generators in `layout/` read the same file. The benches in `benches/` are plain ngspice decks with Python post scripts, which signoff runs at its corners and the tool runs with its own corner header. doc/first_sizing.md gives the sizes and the figures at every corner and crossing.

`geometrysizer evaluate` and `geometrysizer crossings` draw every leaf that has a generator in `layout/` (today input_pairs and feedback_array) into a folder of their own run, extract it with `signoff extract`, and simulate the extracted leaf in place of its schematic. The leaves not drawn yet carry a capacitance allowance in each bench's header, scaled per finger from the extracted input_pairs. Every report names the extracted leaves and prints their capacitance and the allowance. `--schematic` runs every leaf from its schematic, and `--trial` runs the evaluation on the short trial decks of the loop bench.

The sizing tool composes each corner of the limits file from the kit's `libs.tech/combined/sky130.lib.spice`, taking the process section's transistor files and the corner's resistor and capacitor files, the way signoff composes it. Every ngspice run has a folder and one thread of its own, a fixed seed, and a limit on the points of each analysis.

| Command | Result |
|---|---|
| `make tables` | gm/ID tables of nfet_01v8_lvt, pfet_01v8_lvt and nfet_03v3_nvt at every corner, under `build/gmid/` |
| `make check-tables` | the tables against direct operating points, with the report `doc/gmid_check.md` |
| `make fixture` | the small table that the tests read, `tests/cases/gmid_nfet_01v8_lvt_tt.npz` |
| `make performance` | the runner's timings, `doc/performance.md` |
| `make design` | the first sizing from the targets and the tables, `design/sizes.json` |
| `make design-check` | the same sizing into `build/design/`, which sign-off compares with the committed file |
| `make netlists` | every cell netlist from the sizes file, under `build/cells/` (`make cells` copies them into `cells/`) |
| `make check-layout` | the layout check of the drawn cells (guard ring and its contact gaps, dummies at every row end, drawn sizes, centroids, metal over resistor bodies) on the GDS of `make layout`, with the report `doc/layout_check.md` |
| `make crossings` | the closed, supply and loop benches at the five corners and at the range crossings, and the startup bench at the five corners and at ss and sf, -40 C, 1.08 V, with their table |
| `make degeneration` | the input stage with its degeneration capacitor, without it, and resized without it to the same phase margins at fs_hot, on the loop and closed benches at tt, fs_hot, sf_cold and sf, -40 C, 1.08 V, with the page `doc/degeneration.md` and its Bode plots |
| `make crossings-mismatch` | the loop bench on 40 mismatch samples at fs, 125 C, 1.32 V (seeds 9601 to 9640), with the least pm_g4 and the count under its limit |
| `make gain-change` | the gain_change bench at tt, sf_cold and fs_hot against the design's gain-change target, with its table in `build/gain_change.md`; outside CI |
| `make evaluate` | the yield estimate at 1.08 V from 40 mismatch samples on the tool's own seeds (seeds 1001 to 1040), the corner figures at 1.2 V and the offset-rule and pm_cm constraints, as `geometrysizer evaluate design/sizes.json` prints them |
| `make hd3-samples` | HD3 of gain 13.04 on 40 mismatch samples at sf_cold (seeds 1001 to 1040), with the output NMOS current of each sample, into `build/hd3_samples.md`, outside CI |
| `make yield300` | the tool's yield prediction on 300 samples (seeds 1001 to 1300) against a plain ngspice Monte Carlo on 300 others (seeds 5001 to 5300), at the specification's limits and at tightened ones, with the report `doc/yield300.md`, outside CI (about three CPU-hours) |

`JOBS` sets the number of ngspice processes (default: the number of cores).

`make lock` copies the locked specification from the shared folder into `signoff/`.

## Repository

| Folder | Content |
|---|---|
| `geometrysizer/` | the sizing tool |
| `cells/` | netlists, written by the tool |
| `benches/` | ngspice decks and their post scripts |
| `layout/` | Magic Tcl generators |
| `checks/` | the layout check, a KLayout Python script run with `$PYTHON_EXE` |
| `signoff/` | the sign-off configuration, the copied limits file and the pending list |
| `design/` | the sizes file |
| `doc/` | the design review, the bench descriptions and the tool's reports |
| `tests/` | pytest cases, with their inputs in `cases/` and the planted faults in `faults/` |
