# SETUP
# The Python packages of requirements.txt, installed into the Python that runs make where they differ,
# and the tools and kit that no registry serves, named with where to get them where they are missing
.PHONY: setup
setup:
	@python3 scripts/setup.py

CELLS := matching_stage suppression_divider cancelling_stage trim_dac bias_generator
NETLISTS := $(CELLS:%=build/xschem/%.spice)

XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc -o build/xschem \
	--tcl 'set undo_type memory; set top_is_subckt 1'

SCHEMATICS := $(CELLS:%=xschem/%.sch)

.PHONY: netlists schematics
.DELETE_ON_ERROR:
netlists: $(NETLISTS)
schematics: $(SCHEMATICS)

# The schematics are typed out from the hand-written sources in leaves/; make must keep
# them as committed files, not delete them as intermediates of the netlists
.PRECIOUS: xschem/%.sch xschem/%.sym
xschem/%.sch xschem/%.sym: leaves/%.spice scripts/draw_schematics.py
	python3 scripts/draw_schematics.py

# Port order is taken from the .sym beside each schematic.
# xschem can exit 0 with kit symbols missing, and exit 1 without a netlist
# when HOME has no .xschem folder, so that folder is made first and the
# netlist is checked afterwards.
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(HOME)/.xschem build/xschem
	@rm -f $@
	$(XSCHEM) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt line for $*" >&2; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "$@: symbols not found, check PDK_ROOT" >&2; rm -f $@; exit 1; }

# LAYOUT
# Magic draws the blocks into build/layout, and rule_check measures LU.b and the
# wide-metal spacing on each, on the metals that the block uses
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DAC_RULES := lu_b,m1_e,m1_f,m2_e,m2_f,m3_e,m3_f
DIVIDER_RULES := m4_e,m4_f,m5_e,m5_f
BLOCK_RULES := lu_b,m1_e,m1_f,m2_e,m2_f,m3_e,m3_f,m4_e,m4_f,m5_e,m5_f

# Magic writes no EXTBlock over rppd, which the kit's decks need to see a resistor
LAYOUT_RESISTORS := matching_stage cancelling_stage rajah_hush

.PHONY: layout layout-image
layout:
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rajah_hush.tcl < /dev/null
	for cell in $(LAYOUT_RESISTORS); do python3 scripts/extblock.py build/layout/$$cell.gds $$cell || exit 1; done
	python3 scripts/rule_check.py build/layout/trim_dac.gds trim_dac --rules $(DAC_RULES)
	python3 scripts/rule_check.py build/layout/suppression_divider.gds suppression_divider --rules $(DIVIDER_RULES)
	for cell in matching_stage cancelling_stage bias_generator rajah_hush; do \
		python3 scripts/rule_check.py build/layout/$$cell.gds $$cell --rules $(BLOCK_RULES) || exit 1; done

# The core's schematic over its leaves, without the estimated wire loads. Magic extracts no
# isolbox, so its match runs on a copy without them (layout/extract.toml), and the netlist that
# signoff simulates is Magic's extraction with the drawn isolboxes added. The bias generator, which the
# core draws without M2's replica, is matched as its own block too, replica and all (layout/extract.toml).
build/lvs/rajah_hush.spice: spice/rajah_hush.spice scripts/core_netlist.py $(NETLISTS)
	python3 scripts/core_netlist.py spice/rajah_hush.spice build/xschem $@

build/lvs/rajah_hush_magic.spice: spice/rajah_hush.spice scripts/core_netlist.py $(NETLISTS)
	python3 scripts/core_netlist.py spice/rajah_hush.spice build/xschem $@ --no-isolbox

.PHONY: core
core: layout build/lvs/rajah_hush.spice build/lvs/rajah_hush_magic.spice
	rm -f build/extracted/rajah_hush.spice build/lvs/rajah_hush_extracted.spice
	signoff extract layout/extract.toml rajah_hush
	python3 scripts/isolbox.py build/extracted/rajah_hush.spice build/layout/rajah_hush.isolbox \
		build/layout/rajah_hush.gds rajah_hush build/lvs/rajah_hush_extracted.spice
	rm -f build/extracted/bias_generator.spice
	signoff extract layout/extract.toml bias_generator

# The core's abstract, written by Magic from the GDS that make layout leaves. Magic can exit 0
# without writing it, so the file is checked afterwards.
.PHONY: lef
lef: layout
	@rm -f build/lef/rajah_hush.lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl < /dev/null
	@grep -q '^MACRO rajah_hush$$' build/lef/rajah_hush.lef || { echo "build/lef/rajah_hush.lef: no MACRO rajah_hush" >&2; exit 1; }

# VIEWS
# Touchstone files of the macro alone at every corner, at the code that the trim procedure picks at tt.
# signoff sim exits 1 when a row of the trim bench is missed, so its status is ignored and views.py refuses a log
# without the picked code.
VIEW_CORNERS := tt,slow,fast,slow_cold,slow_lowr

.PHONY: touchstone views
touchstone: netlists core
	-signoff sim signoff/rajah_hush.toml trim --corner tt --samples 0 --out build/touchstone/trim
	code=$$(python3 scripts/views.py code) && \
		signoff sim signoff/rajah_hush.toml touchstone --corner $(VIEW_CORNERS) --at code=$$code -j 2 \
		--out build/touchstone/runs

# The Verilog-A model compiled for ngspice or another OSDI simulator, and its parameters at each corner
# from the model bench (a model card, hush.model, in each corner's folder under build/model/runs)
.PHONY: model
model: netlists core
	@mkdir -p build/model
	openvaf model/rajah_hush.va -o build/model/rajah_hush.osdi
	-signoff sim signoff/rajah_hush.toml model --corner $(VIEW_CORNERS) -j 2 --out build/model/runs

# The schematics, netlists, extracted netlist, model, LEF and Touchstone files in build/views, with index.txt
views: netlists core model lef touchstone
	python3 scripts/views.py gather

# PLOTS
# The datasheet's plots in doc/, from runs on the extracted core in build/plots. As in make touchstone,
# the trim bench's status is ignored where a row is missed, and plots.py refuses a run without its figures.
.PHONY: plots plot-runs
plot-runs: netlists core
	-signoff sim signoff/rajah_hush.toml trim --corner $(VIEW_CORNERS) --samples 0 -j 2 --out build/plots/trim
	signoff sim signoff/rajah_hush.toml stability --corner $(VIEW_CORNERS) -j 2 --out build/plots/stability
	signoff sim signoff/rajah_hush.toml curves --corner tt,slow_lowr,fast -j 2 --out build/plots/curves

plots: setup plot-runs
	python3 scripts/plots.py

# doc/trim_dac.png and doc/rajah_hush.png, committed
layout-image: layout
	for cell in trim_dac rajah_hush; do \
		klayout -zz -r scripts/layout_png.py -rd gds=build/layout/$$cell.gds -rd png=doc/$$cell.png \
			-rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp || exit 1; done

# CHECKS
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# Longest first, since make tt runs them side by side
BENCHES := servo iip3 trim model cancel power sparam stability headroom

.PHONY: test tt mismatch check design-point results crossings trim-constants model-sweeps trim-yield
test: setup netlists
	python3 -m pytest -q tests

# Every bench at the typical corner with all its figures, and the missed rows at the end, without the
# mismatch samples; it fails only where a bench could not run
tt: setup netlists core
	@python3 scripts/typical.py $(BENCHES)

# The trim bench's 20 mismatch samples at tt, which make check also runs
mismatch: setup netlists core
	@python3 scripts/typical.py --samples 20 trim

# What CI runs: netlists, tests, the core's layout and extraction, then the whole sign-off of
# each configuration
check: setup test core lef
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Regenerated documents: the design point in doc/design.rst, the results table in README.md
design-point: netlists core
	signoff sim signoff/rajah_hush.toml oppoint --corner tt --schematic
	python3 scripts/design_table.py

results:
	python3 scripts/results_table.py

# The trim procedure's design constants in hush/trim.py, from the trim bench at tt. signoff sim exits 1 on
# any missed row, so its status is ignored here and the script refuses a printout without its terms.
trim-constants: netlists core
	-signoff sim signoff/rajah_hush.toml trim --corner tt --samples 0 -j 2 --out build/trim-constants
	python3 scripts/trim_constants.py

# The specification's crossings, outside CI; the results are recorded in doc/notes.rst
crossings: netlists core
	signoff run crossings/rajah_hush.toml

# MODEL
# NF of the Verilog-A model against code and frequency at every corner, and the trim procedure on 1000 model
# dies spread as the 20 mismatch samples of the trim bench show; outside CI, results in doc/notes.rst.
# signoff sim exits 1 on any missed row, so its status is ignored and the scripts refuse missing runs.
MODEL_CORNERS := tt slow fast slow_cold slow_lowr

model-sweeps: netlists core
	-for corner in $(MODEL_CORNERS); do \
		signoff sim signoff/rajah_hush.toml model --corner $$corner --out build/model-$$corner; done
	python3 scripts/model_sweeps.py $(foreach corner,$(MODEL_CORNERS),build/model-$(corner)/spec/model/$(corner)/model.json)

trim-yield: netlists core
	-signoff sim signoff/rajah_hush.toml model --corner tt --out build/model-tt
	-signoff sim signoff/rajah_hush.toml trim --corner tt --samples 20 -j 2 --out build/trim-mismatch
	python3 scripts/trim_yield.py build/model-tt/spec/model/tt/model.json build/trim-mismatch/spec/trim --dies 1000 --seed 7

