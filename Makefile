# boa-phase: cells, views, benches and sign-off

PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
export KLAYOUT_PATH := $(KIT)/libs.tech/klayout
export PDK_ROOT
PYTHON ?= .venv/bin/python
export PYTHONPATH := src

SPIRALS := spiral_150p spiral_500p
CELLS := $(SPIRALS) rc_test qaf
# the block is drawn from its sizing
SIZING := designs/qaf.sizing.toml
FLOORPLAN := $(PYTHON) -m boa_phase.qaf.plan_file $(SIZING)

# spiral geometry, as in the schematics
GEOMETRY_spiral_150p := -rd w=8u -rd s=2.1u -rd d=66u -rd nr=1
GEOMETRY_spiral_500p := -rd w=6u -rd s=2.1u -rd d=60u -rd nr=2

.PHONY: run test lock limits-copy netlists layout rules pex resim resim-corners views crossings char char-check study check-optimum signoff-table \
	check-reference signoff unit pending clean em
.DELETE_ON_ERROR:
.SECONDARY:

run: pex
	$(PYTHON) -m boa_phase.studies.characterise

test: netlists layout rules pex resim resim-fitted views char-check unit check-optimum check-reference signoff pending

# the locked specification from the shared lock, run outside CI; the lock check compares it
lock:
	rsync -rl --exclude pending ../shared/lock/ .
	$(PYTHON) -m boa_phase.sg13g2.speccopy

# the package's own copy of the locked specification, read by runs outside the project's root;
# make lock writes it too, and the unit tests fail on a stale copy
limits-copy:
	$(PYTHON) -m boa_phase.sg13g2.speccopy

# schematic netlists for LVS, written by xschem into build/ and compared with
# the committed ones by the command's rebuilt check
netlists: $(CELLS:%=build/netlist/%.spice)

build/netlist/%.spice: xschem/%.sch xschem/netlist.sh
	xschem/netlist.sh $* build/netlist

layout: $(CELLS:%=build/gds/%.gds)

build/gds/%_pcell.gds: layout/spiral_pcell.py
	@mkdir -p build/gds
	klayout -zz -rd cell=$* $(GEOMETRY_$*) -rd out=$@ -r layout/spiral_pcell.py

build/gds/spiral_%.gds: build/gds/spiral_%_pcell.gds layout/spiral.tcl
	@mkdir -p build/mag
	CELL=spiral_$* $(MAGIC) layout/spiral.tcl </dev/null
	test -s $@

build/gds/rc_test_magic.gds: layout/rc_test.tcl
	@mkdir -p build/gds build/mag
	$(MAGIC) layout/rc_test.tcl </dev/null
	test -s $@

build/gds/rc_test.gds: build/gds/rc_test_magic.gds layout/add_extblock.py
	klayout -zz -rd gds=$< -rd out=$@ -r layout/add_extblock.py

# the qaf block: its floorplan as Tcl, a PCell for each spiral, then Magic
build/gds/qaf_plan.tcl: $(SIZING) src/boa_phase/sg13g2/floorplan.py
	@mkdir -p build/gds
	$(FLOORPLAN) --tcl $@

build/gds/qaf_%_pcell.gds: $(SIZING) src/boa_phase/sg13g2/floorplan.py layout/spiral_pcell.py
	@mkdir -p build/gds
	geometry="$$($(FLOORPLAN) --spiral $*)" && \
	klayout -zz -rd cell=qaf_$* $$geometry -rd out=$@ -r layout/spiral_pcell.py

build/gds/qaf_magic.gds: layout/qaf.tcl build/gds/qaf_plan.tcl build/gds/qaf_LP_pcell.gds build/gds/qaf_LN_pcell.gds
	@mkdir -p build/mag
	$(MAGIC) layout/qaf.tcl </dev/null
	test -s $@

build/gds/qaf.gds: build/gds/qaf_magic.gds layout/add_extblock.py
	klayout -zz -rd gds=$< -rd out=$@ -r layout/add_extblock.py

# our own measurement of LU.b and the wide-line spacings on every built layout; a violation fails
rules: $(CELLS:%=build/rules/%.md)

build/rules/%.md: build/gds/%.gds layout/rules.py
	@mkdir -p build/rules
	$(or $(PYTHON_EXE),$(error PYTHON_EXE names no Python with the klayout module)) layout/rules.py $< $* --out $@

# our extraction of the spiral cells and the block: cut, Magic, then the spirals back in;
# for the block also the wires' R and L from the drawn metal
pex: $(SPIRALS:%=build/pex/%.spice) build/pex/qaf.spice build/pex/qaf_wired.spice build/pex/qaf_wires.md \
	build/extracted/rc_test.spice

# Magic runs once on the whole cut layout and once on every spiral alone
build/pex/%.spice: build/gds/%.gds netlist/%.spice layout/pex_cut.py layout/pex.tcl layout/pex_netlist.py
	rm -rf build/pex/$* && mkdir -p build/pex/$*
	klayout -zz -rd gds=$< -rd cell=$* -rd out=build/pex/$* -r layout/pex_cut.py
	CELL=$* $(MAGIC) layout/pex.tcl </dev/null
	for name in $$(cut -d' ' -f1 build/pex/$*/spirals.txt); do \
		CELL=$* PART=alone_$$name $(MAGIC) layout/pex.tcl </dev/null || exit 1; done
	python3 layout/pex_netlist.py $* netlist/$*.spice build/pex/$* $@

# the wires of the drawn block, on Python with the klayout module, one thread
build/pex/qaf_drawn.json: build/gds/qaf.gds netlist/qaf.spice layout/wire_inductance.py src/boa_phase/sg13g2/drawn.py \
		src/boa_phase/sg13g2/floorplan.py
	@mkdir -p build/pex
	OMP_NUM_THREADS=1 $(or $(PYTHON_EXE),$(error PYTHON_EXE names no Python with the klayout module)) \
		layout/wire_inductance.py $< qaf $@ --schematic netlist/qaf.spice

build/pex/qaf_wired.spice: build/pex/qaf.spice build/pex/qaf_drawn.json netlist/qaf.spice layout/pex_wired.py
	python3 layout/pex_wired.py qaf netlist/qaf.spice build/pex/qaf.spice build/pex/qaf_drawn.json $@

build/pex/qaf_wires.md: build/pex/qaf_drawn.json netlist/qaf.spice layout/wire_table.py
	$(PYTHON) layout/wire_table.py $< netlist/qaf.spice $@

# the spiral model and the wires' R fitted to our own field solutions, and the fitted ngspice library
.PHONY: fit resim-fitted
# run by hand after make em; the committed fit file is what every other target reads
fit:
	$(PYTHON) -m boa_phase.sg13g2.emfit models/em/solutions.csv --checks models/em/checks.csv --fit models/em/fit.toml \
		--library models/sg13g2_spiral_fitted.lib > build/em-fit.txt
	{ echo "<!-- Generated by make fit (python -m boa_phase.sg13g2.emfit); rerun it rather than editing this file. -->"; \
	  echo "# The spiral model fitted to our field solutions"; echo; \
	  echo "The fit of models/em/solutions.csv, every R scaled by the volume check of models/em/checks.csv, written to models/em/fit.toml (doc/spiral-model.md, section The fitted coefficient set). Each term gives the field solution, the fitted model and their residual at every row used, and the largest residual."; echo; \
	  echo '```'; cat build/em-fit.txt; echo '```'; } > runs/em-fit.md

# the block with its drawn wires on the fitted model, beside the sign-off's qaf_wired.spice
build/pex/qaf_wired_fitted.spice: build/pex/qaf.spice build/pex/qaf_drawn.json netlist/qaf.spice layout/pex_wired.py \
		models/em/fit.toml
	python3 layout/pex_wired.py qaf netlist/qaf.spice build/pex/qaf.spice build/pex/qaf_drawn.json $@ --model fitted

build/extracted/rc_test.spice: build/gds/rc_test.gds netlist/rc_test.spice
	signoff extract signoff/qaf.toml rc_test

# the command judges the nine corners and the Monte Carlo on the wired block through its command bench
# (benches/qaf_ac_wired.sh); our run adds the sizing's model corners, and fails on a missed row
resim: build/pex/qaf_wired.spice
	@mkdir -p build/resim
	$(PYTHON) -m boa_phase.studies.resim build/pex/qaf_wired.spice --out build/resim/qaf.md

# the block at typical in each view; fails where the sizing's model and the extraction part
views: build/pex/qaf.spice build/pex/qaf_wired.spice build/pex/qaf_drawn.json
	$(PYTHON) -m boa_phase.studies.views netlist/qaf.spice build/pex/qaf.spice build/pex/qaf_wired.spice \
		--drawn build/pex/qaf_drawn.json --out build/views.md

# the nine corners alone, for a layout fault's copy, whose extraction the command refuses
resim-corners: build/pex/qaf_wired.spice
	@mkdir -p build/resim
	$(PYTHON) -m boa_phase.studies.resim build/pex/qaf_wired.spice --corners-only --out build/resim/corners.md

# the nine corners and the fitted model's corners on the block wired with the fitted model, outside the sign-off
resim-fitted: build/pex/qaf_wired_fitted.spice build/pex/qaf_wired.spice models/sg13g2_spiral_fitted.lib
	@mkdir -p build/resim
	$(PYTHON) -m boa_phase.studies.resim build/pex/qaf_wired_fitted.spice --model fitted --beside build/pex/qaf_wired.spice \
		--out build/resim/qaf_fitted.md

# the crossings of the specification's ranges, run once outside CI
crossings: build/pex/qaf_wired.spice
	$(PYTHON) -m boa_phase.studies.resim build/pex/qaf_wired.spice --crossings --out runs/qaf-crossings.md

char: pex
	$(PYTHON) -m boa_phase.studies.characterise --out runs/characterisation.md --pending signoff/pending

# the same, writing nothing, holding Magic's count of each spiral alone against signoff/pending
char-check: pex
	$(PYTHON) -m boa_phase.studies.characterise --pending signoff/pending >/dev/null

# the studies on ideal elements, outside CI
study:
	.venv/bin/boa-phase variants
	.venv/bin/boa-phase corners --evaluations 20000
	$(PYTHON) -m boa_phase.studies.throughput
	$(PYTHON) -m boa_phase.studies.handsizing
	$(PYTHON) -m boa_phase.studies.convergence
	$(PYTHON) -m boa_phase.studies.robustness

# the figures a small search reports, held against the analytic reference
check-optimum:
	$(PYTHON) -m boa_phase.search.check_optimum

# the reference against ngspice at every committed optimum
check-reference:
	$(PYTHON) -m boa_phase.cli check

unit:
	$(PYTHON) -m pytest -q tests

# field solutions of the spiral grid, the feed loops and their checks with Palace, outside CI;
# one solve at a time on EM_CORES with EM_RANKS MPI ranks, folders under build/em, tables in models/em
EM_CORES ?= 2-5
EM_RANKS ?= 4
em:
	EM_CORES=$(EM_CORES) EM_RANKS=$(EM_RANKS) $(PYTHON) layout/em_grid.py

signoff:
	signoff run signoff/qaf.toml

# the command's specification table of the last run, kept in runs/ for the documents
signoff-table: build/signoff/qaf/spec/table.md
	{ echo "<!-- Generated by make signoff-table from build/signoff/qaf/spec/table.md of signoff run signoff/qaf.toml; rerun both rather than editing this file. -->"; \
	  echo "# qaf: the sign-off command's specification table"; echo; \
	  echo "Every ac row judged by the command on the block with its drawn wires (benches/qaf_ac_wired.sh), at the nine corners and, for the Monte Carlo row, 40 samples at each of its five corners."; echo; \
	  cat $<; } > runs/qaf-signoff.md

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
