PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
SIZES := design/sizes.json
DRAWN := input_pairs feedback_array
CELLS := line_driver amp_core gain_network $(DRAWN)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LIMITS := signoff/line_driver.limits.toml
JOBS ?= $(shell nproc)
TABLES := build/gmid
GMID_REPORT ?= doc/gmid_check.md
LAYOUT_REPORT ?= doc/layout_check.md
PYTHON_EXE ?= python3
TOOL := $(wildcard geometrysizer/*.py)

.PHONY: signoff test venv netlists cells layout check-layout lock clean tables check-tables fixture performance design design-check crossings evaluate degeneration hd3-samples crossings-mismatch gain-change yield300

signoff: netlists layout design-check
	signoff run signoff/line_driver.toml

test: venv
	$(PY) -m pytest -q

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

netlists: venv
	$(PY) -m geometrysizer netlist --sizes $(SIZES) --out build/cells

# copy the written netlists over the committed ones after a change of sizes
cells: netlists
	cp $(CELLS:%=build/cells/%.spice) cells/

# the first sizing, from the targets and the gm/ID tables
design: tables
	$(PY) -m geometrysizer design --tables $(TABLES) --runs build/runs/design --out $(SIZES)

# the sizing again into build/, which sign-off compares with the committed sizes file
design-check: tables
	$(PY) -m geometrysizer design --tables $(TABLES) --runs build/runs/design_check --out build/design/sizes.json

# closed, supply and loop benches at the corners and the range crossings, startup at the corners and the slowest settings
crossings: venv
	$(PY) -m geometrysizer crossings $(SIZES) --jobs $(JOBS) --runs build/runs/crossings --report build/crossings.md

# the loop bench on 40 mismatch samples at fs, 125 C, 1.32 V
crossings-mismatch: venv
	$(PY) -m geometrysizer crossings $(SIZES) --mismatch --jobs $(JOBS) --runs build/runs/crossings_mismatch \
	  --report build/crossings_mismatch.md

# the gain_change bench at tt, sf_cold and fs_hot against the design's target; outside CI for its time
gain-change: venv
	$(PY) -m geometrysizer gain-change $(SIZES) --jobs $(JOBS) --runs build/runs/gain_change --report build/gain_change.md

# the yield estimate at 1.08 V on the tool's own seeds, the corner figures and the constraints,
# with the drawn leaves extracted
evaluate: venv
	$(PY) -m geometrysizer evaluate $(SIZES) --jobs $(JOBS) --runs build/runs/evaluate

# the input stage with and without its degeneration capacitor, with the page doc/degeneration.md and its plots
degeneration: venv
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test,plot]'
	$(PY) -m geometrysizer degeneration $(SIZES) --jobs $(JOBS) --runs build/runs/degeneration \
	  --report doc/degeneration.md --plot-data doc/degeneration/bode_tt.csv
	$(PY) doc/degeneration/plot_bode.py doc/degeneration/bode_tt.csv doc/degeneration

# HD3 of gain 13.04 on 40 mismatch samples at sf_cold on the tool's seeds, outside CI
hd3-samples: venv
	$(PY) -m geometrysizer hd3-samples --jobs $(JOBS) --runs build/runs/hd3_samples --report build/hd3_samples.md

# the predicted yield against a plain ngspice Monte Carlo, 300 seeds a side, with doc/yield300.md, outside CI
yield300: venv
	$(PY) -m geometrysizer yield300 $(SIZES) --jobs $(JOBS) --runs build/runs/yield300 --page doc/yield300.md

layout: venv
	$(PY) -m geometrysizer check-sizes --sizes $(SIZES)
	@for cell in $(DRAWN); do \
	  mkdir -p build/layout/$$cell && rm -f build/layout/$$cell/$$cell.gds; \
	  echo "magic: layout/$$cell.tcl"; \
	  ( cd build/layout/$$cell && SIZES=$(CURDIR)/$(SIZES) magic -dnull -noconsole -rcfile $(MAGICRC) \
	      $(CURDIR)/layout/$$cell.tcl </dev/null >magic.log 2>&1 ) \
	    && test -s build/layout/$$cell/$$cell.gds \
	    || { tail -n 20 build/layout/$$cell/magic.log; echo "layout of $$cell failed"; exit 1; }; \
	done

# guard rings, dummies, centroids and metal over resistor bodies, on the GDS that make layout drew;
# PYTHON_EXE must have the klayout module
check-layout:
	$(PYTHON_EXE) checks/layout_check.py $(DRAWN) --sizes $(SIZES) --report $(LAYOUT_REPORT)

# gm/ID tables of every device at every corner of the limits file
tables: $(TABLES)/built

$(TABLES)/built: $(TOOL) $(LIMITS) $(VENV)/installed
	$(PY) -m geometrysizer tables --limits $(LIMITS) --tables $(TABLES) --runs build/runs/gmid --jobs $(JOBS)
	touch $@

check-tables: tables
	$(PY) -m geometrysizer check-tables --limits $(LIMITS) --tables $(TABLES) --runs build/runs/gmid_check \
	  --jobs $(JOBS) --report $(GMID_REPORT)

# the small table that the tests read, committed in tests/cases
fixture: tables
	$(PY) -m geometrysizer fixture --tables $(TABLES) --out tests/cases/gmid_nfet_01v8_lvt_tt.npz

# timings of the ngspice runner, each process pinned to one core
performance: venv
	$(PY) -m geometrysizer performance --out doc/performance.md --folder build/performance/run

lock:
	rsync -rl --exclude pending ../shared/lock/ .
	rsync -rl --ignore-existing ../shared/lock/signoff/pending signoff/pending

clean:
	rm -rf build
