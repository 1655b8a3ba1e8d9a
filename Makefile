XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

# Debian's python3 is externally managed, so the packages go into a venv, and every recipe and
# signoff's post scripts find its python3 first.
VENV := $(CURDIR)/build/venv
export PATH := $(VENV)/bin:$(PATH)
CELLS := bias ota mirror wedrv vcm tia_amp tnet cmp
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SUBCIRCUITS := $(CELLS:%=build/netlist/sub/%.spice)

.PHONY: all netlists layout layout_plot symbols deps test configs main margins crossings mismatch mismatch_transistors mismatch_shares mismatch_blocks mismatch_model kicks datasheet_plots flow model_params model_cv model_linearity seed_pick clean

all: netlists

netlists: $(NETLISTS) $(SUBCIRCUITS)

# xschem exits 1 now and then where HOME has no .xschem
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $*.spice $<
	@test -s $@

# the same netlists wrapped as subcircuits, for decks that include undrawn cells
build/netlist/sub/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl 'set top_is_subckt 1' -o $(@D) -N $*.spice $<
	@test -s $@

# one script a drawn cell, each over layout/lib.tcl
LAYOUT_CELLS := $(basename $(notdir $(filter-out layout/lib.tcl,$(wildcard layout/*.tcl))))

layout: $(LAYOUT_CELLS:%=build/layout/%.mag)

# Magic can end a failed script with exit 0, so the cell is removed first and must come back.
build/layout/%.mag: layout/%.tcl layout/lib.tcl
	@mkdir -p build/layout_log
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout_log/$*.log 2>&1 || (tail -20 build/layout_log/$*.log; exit 1)
	@test -s $@ || (tail -20 build/layout_log/$*.log; exit 1)

# needs the klayout module; the cells in the order of the signal
layout_plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py build/layout doc/plots/cells_layout.png \
	  $(filter $(LAYOUT_CELLS),bias wedrv ota mirror vcm tia_amp tnet cmp)

# symbols come from xschem's own make_symbol
symbols:
	@mkdir -p $(HOME)/.xschem
	for cell in $(CELLS); do \
	  (cd xschem && xschem -x -q --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' --command 'xschem make_symbol' $$cell.sch) || exit 1; \
	done

# THE TWO SET-UP COMMANDS
deps: $(VENV)/ready

$(VENV)/ready:
	python3 -m venv --clear $(VENV)
	$(VENV)/bin/python3 -m pip install -q --disable-pip-version-check numpy pytest matplotlib
	@touch $@

main: deps netlists layout
	signoff sim signoff/empstat.toml dcsweep cv --corner tt
	python3 scripts/plot_main.py build/signoff/empstat.sim.dcsweep+cv/spec build/plots

# The configurations run side by side, each to its end (-k), and each one's log is printed
# whole when it ends (-O). signoff's own make calls for its faults must not join this jobserver.
CONFIGS := $(basename $(notdir $(filter-out %.limits.toml,$(wildcard signoff/*.toml))))

test: deps netlists layout
	python3 -m pytest -q tests
	$(MAKE) --no-print-directory -k -O -j $(words $(CONFIGS)) configs

configs: $(CONFIGS:%=signoff-%)

signoff-%:
	@start=$$(date +%s); status=0; \
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL signoff run signoff/$*.toml || status=$$?; \
	echo "signoff/$*.toml: exit $$status after $$(( $$(date +%s) - start )) s"; \
	exit $$status

# saturation margins of the control amplifier and mirror, schematic only (no row)
margins: netlists
	signoff sim signoff/empstat.toml margins --schematic --corner tt,ss_cold,ff_hot

# trim controller through the stock OpenROAD flow, about a minute and a half
flow:
	signoff sim signoff/empstat.toml flow --corner tt

# RECORDS OUTSIDE CI
CROSSINGS := ss_0c_1v62,ss_0c_1v98,ff_70c_1v62,ff_70c_1v98,ss_70c_1v62,ff_0c_1v98,tt_rc_high,tt_rc_low,ss_0c_1v62_rc_low,ff_70c_1v98_rc_high
CROSSING_BENCHES := startup copy loop we_loop we_kick vcm_loop tia_loop ladder cmp_trip potential
# The in-use trim is done at 27 C and 1.8 V whatever a corner's own, so one crossing stands for each
# process and resistor corner that tt, ss_cold and ff_hot leave out.
TRIM_CROSSINGS := ss_0c_1v62,ff_70c_1v98,tt_rc_high,tt_rc_low,ss_0c_1v62_rc_low,ff_70c_1v98_rc_high,sf,fs

# Every run goes ahead even when one before it fails, and the target fails if any did.
crossings: netlists layout
	status=0; \
	signoff sim -j 3 --out build/records/crossings records/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) || status=1; \
	signoff sim -j 3 --out build/records/crossings_skew records/crossings.toml copy cmp_trip --corner sf,fs || status=1; \
	signoff sim -j 3 --out build/records/crossings_trim records/crossings.toml trim_drift --corner $(TRIM_CROSSINGS) || status=1; \
	exit $$status

mismatch: netlists layout
	signoff sim -j 3 --out build/records/mismatch records/mismatch.toml potential_mismatch cmp_offset_mc --samples 30

# comparator offsets at the first twelve seeds, which pick trim_seed's seed
seed_pick: netlists layout
	signoff sim -j 2 --out build/records/seed_pick records/mismatch.toml trip_seeds --corner tt --samples 12
	@for seed in 1 2 3 4 5 6 7 8 9 10 11 12; do \
	  awk -v seed=$$seed '$$1 == "cmp_offset_mv" {print "seed", seed, $$3, "mV"; n++} END {exit n != 1}' \
	    build/records/seed_pick/spec/trip_seeds/tt_sample_$$seed/post.log || exit 1; \
	done | sort -k3 -g

# the transistor trim at the first three seeds, against the model's codes at the same seeds
mismatch_transistors: netlists layout
	signoff sim -j 3 --out build/records/trim_mm records/mismatch.toml trim_mismatch --samples 3

# each block's share of the trim point, the other blocks without mismatch
mismatch_shares: netlists layout
	signoff sim -j 3 --out build/records/shares records/share.toml trim_share --corner tt --samples 30

# reference buffer, OUT/3 divider and TIA offset against their trim budgets
mismatch_blocks: netlists
	signoff sim -j 2 --out build/records/blocks records/blocks.toml blocks_mc --corner tt --samples 30

# The model's two swapped searches, with every block run of the model bench at each sample.
# The table is printed even when signoff reports a failed sample, which it lists.
mismatch_model: netlists layout
	status=0; \
	signoff sim -j 2 --out build/records/model_mm records/mismatch.toml model_mismatch --samples 30 || status=1; \
	python3 scripts/mismatch_table.py model build/records/model_mm/spec || status=1; \
	exit $$status

# control loop, regulated cascode, reference buffer and TIA kicked at fine time steps
KICK_BENCHES := kick_loop kick_rgc kick_vcm kick_tia

kicks: deps netlists layout
	signoff sim -j 2 --out build/records/kicks records/kicks.toml $(KICK_BENCHES) --corner tt,ss_cold,ff_hot

# DATASHEET PLOTS
datasheet_plots: deps netlists layout
	signoff sim -j 3 --out build/records/datasheet signoff/empstat.toml dcsweep cv noise trim --corner tt
	python3 scripts/plot_datasheet.py build/records/datasheet/spec doc/plots "$$(git rev-parse --short HEAD)"
	python3 scripts/plot_main.py build/records/datasheet/spec doc/plots

# The model's records take their parameters from one model bench run at tt.
MODEL_PARAMS := build/records/model/spec/model/tt/model.params

model_params: netlists layout
	signoff sim --out build/records/model signoff/empstat.toml model --corner tt
	@test -s $(MODEL_PARAMS)

model_cv: deps model_params
	python3 scripts/model_records.py cv $(MODEL_PARAMS)

model_linearity: deps model_params
	python3 scripts/model_records.py linearity $(MODEL_PARAMS)

clean:
	rm -rf build
