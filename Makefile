# RAMPEX make targets. `make test` is the test command of the README and of CI.
PYTHON ?= python3
CONFIG := signoff/rampex.toml
BENCHES := law ac thd step power startup func gain0
BLOCKS := blk_bias blk_v2i blk_polysyn blk_polysyn_pm blk_gmtx blk_gmtx_pm blk_gaincell blk_gaincell_pm blk_expcore_tran
# the core's block benches read inside the drawn cell: they run on its schematic (signoff/blocks.toml)
CORE_BLOCKS := blk_expcore blk_expcore_loops blk_expcore_pm

.PHONY: test pytest signoff table blocks corner crossings layout layout-png budget mismatch-split port-note model-records datasheet-plots clean
empty :=
space := $(empty) $(empty)

# the tests: measurement code, then the whole sign-off of each configuration in signoff/ (every bench,
# every corner, mismatch; the drawn core's DRC, LVS and extracted row)
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side: the whole circuit on every core, and beside it the drawn core, the
# core's block benches and the whole circuit at the crossings, one after another on SIDE_CORES more (they
# end within its first minutes); each run's log is printed whole, and the target fails when any of them does.
CORES := $(shell nproc)
SIDE_CORES := 2
signoff: layout
	@mkdir -p build
	@rm -f build/side.rc build/expcore.signoff.log build/blocks.signoff.log build/crossings.signoff.log
	@( signoff run signoff/expcore.toml -j $(SIDE_CORES) > build/expcore.signoff.log 2>&1 && \
	   signoff run signoff/blocks.toml -j $(SIDE_CORES) > build/blocks.signoff.log 2>&1 && \
	   signoff run signoff/crossings.toml -j $(SIDE_CORES) > build/crossings.signoff.log 2>&1; \
	   echo $$? > build/side.rc ) & \
	signoff run $(CONFIG) -j $(CORES); main=$$?; \
	wait; \
	echo; echo "== signoff/expcore.toml"; cat build/expcore.signoff.log; \
	echo; echo "== signoff/blocks.toml"; cat build/blocks.signoff.log 2>/dev/null || echo "(not run: signoff/expcore.toml failed)"; \
	echo; echo "== signoff/crossings.toml"; cat build/crossings.signoff.log 2>/dev/null || echo "(not run: an earlier side configuration failed)"; \
	side=$$(cat build/side.rc 2>/dev/null || echo 1); \
	test "$$main" -eq 0 && test "$$side" -eq 0

# the main job: every top-level bench at the typical corner, side by side in one signoff sim (it runs
# the benches in parallel), then the whole table of figures and rows. A missed row is printed, not an
# error: the target fails only when a bench cannot run (a failed run, or a bench that printed no figure).
TABLE_LOG := build/table.log
table:
	@mkdir -p build
	@signoff sim $(CONFIG) $(BENCHES) --corner tt > $(TABLE_LOG) 2>&1; echo "signoff sim exit $$?" >> $(TABLE_LOG)
	@cat $(TABLE_LOG)
	@echo; cat build/signoff/rampex.sim.$(subst $(space),+,$(BENCHES))/spec/table.md
	@for b in $(BENCHES); do \
	  line=$$(grep -E "^$$b tt" $(TABLE_LOG)); \
	  case "$$line" in ""|*"runs failed"*|*"; see "*|*"no line 'name = number'"*|*"=none"*) \
	    echo "bench $$b could not run: $${line:-no summary line}"; exit 1;; esac; \
	done

# the drawn exponential core: build/gds/expcore.gds and its LVS netlist from cells/expcore.spice (klayout.db, in the
# Python that has the klayout module: $PYTHON_EXE on this machine)
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)
layout:
	$(KLAYOUT_PY) layout/expcore.py cells/expcore.spice build/gds/expcore.gds build/lvs/expcore.spice

# outside CI: the layout picture of the datasheet (doc/expcore_layout.png)
layout-png: layout
	$(KLAYOUT_PY) records/layout_png.py build/gds/expcore.gds doc/expcore_layout.png

# every block bench at one corner: make blocks CORNER=ss_cold
CORNER ?= tt
blocks:
	@for b in $(BLOCKS); do signoff sim $(CONFIG) $$b --corner $(CORNER) || exit 1; done
	@for b in $(CORE_BLOCKS); do signoff sim signoff/blocks.toml $$b --corner $(CORNER) || exit 1; done

# outside CI: the law budget at the four corners, tabulated into doc/law-budget.md
budget:
	signoff sim $(CONFIG) budget --corner tt,ss_cold,ss_hot,ff_hot; \
	$(PYTHON) records/budget_table.py build/signoff/rampex.sim.budget/spec/budget doc/law-budget.md

# outside CI: the gain at x = 0 under mismatch in one block at a time, 30 samples at tt, tabulated into
# doc/mismatch-split.md
mismatch-split: layout
	signoff sim $(CONFIG) gainsplit --corner tt --samples 30 --out build/mmsplit
	$(PYTHON) records/mmsplit_table.py build/mmsplit/spec/gainsplit doc/mismatch-split.md

# outside CI: every block bench at the four corners and at the crossings of records/crossings.toml,
# tabulated into doc/crossings.md
CROSSINGS := ss_cold_typ_rc,ff_hot_low_vdd,ss_rc_low,ff_rc_high
XBLOCKS := blk_bias blk_v2i blk_polysyn blk_expcore blk_gmtx blk_gaincell
crossings:
	signoff sim $(CONFIG) $(BLOCKS) --corner tt,ss_cold,ss_hot,ff_hot --samples 0 --out build/std_blocks; \
	signoff sim signoff/blocks.toml blk_expcore --corner tt,ss_cold,ss_hot,ff_hot --out build/std_blocks_core; \
	signoff sim records/crossings.toml $(XBLOCKS) --corner $(CROSSINGS) --out build/crossings; \
	$(PYTHON) records/crossings_table.py build/std_blocks,build/std_blocks_core build/crossings doc/crossings.md

# outside CI: the port note's runs (records/portnote.toml, schematic), one bench at one corner at a time,
# each in its own folder, tabulated into doc/port-note-figures.md: the device and stack decks and the gain
# cell's block bench at the four corners, the core's block bench at the two 1.62 V corners
PN_CORNERS := tt ss_cold ss_hot ff_hot
port-note:
	@for b in pn_vgs pn_sqlaw pn_stack blk_gaincell; do for c in $(PN_CORNERS); do \
	  signoff sim records/portnote.toml $$b --corner $$c --out build/portnote/$$b.$$c || exit 1; done; done
	@for c in ss_cold ss_hot; do \
	  signoff sim records/portnote.toml blk_expcore --corner $$c --out build/portnote/blk_expcore.$$c || exit 1; done
	$(PYTHON) records/portnote_table.py build/portnote doc/port-note-figures.md

# outside CI: the datasheet's curves and noise estimate at the four corners (records/datasheet.toml, the
# core as extracted), plotted into doc/ds_*.png and tabulated into doc/datasheet-curves.md; two runs at once
DS_BENCHES := ds_law ds_ac ds_step ds_power ds_noise
datasheet-plots: layout
	signoff sim -j 2 records/datasheet.toml $(DS_BENCHES) --corner tt,ss_cold,ss_hot,ff_hot --out build/datasheet
	$(PYTHON) records/datasheet_plots.py build/datasheet doc

clean:
	rm -rf build .pytest_cache

# outside CI: the model's records (fine control sweep at -40, 27 and 105 C, the time-gain ramp) and the
# model bench at the four sign-off corners (the transistors' law beside the model's), tabulated into
# doc/model-records.md with its plots
model-records: layout
	signoff sim records/model.toml model_records --corner tt_cold,tt,tt_hot -j 3 --out build/model_records; \
	signoff sim $(CONFIG) model --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out build/model_corners; \
	$(PYTHON) records/model_table.py build/model_records build/model_corners doc/model-records.md doc
