PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := func ac noise power startup stab_dm stab_cmfb stab_servo stab_sink trim tempco model ota pr sink trim_ron large sat cm rej rchange

.PHONY: sim test pytest layout layout-png signoff pending netlists crossings model-records monte-carlo datasheet

MAGIC   ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# the blocks first: the macro's own script, layout/ctia.tcl, reads their GDS
BLOCK_LAYOUTS := $(filter-out ctia,$(basename $(notdir $(wildcard layout/*.tcl))))
LAYOUTS := $(BLOCK_LAYOUTS) ctia

netlists:
	$(PYTHON) ip/gen_cfb.py > ip/ctia_cfb.sp
	$(PYTHON) ip/gen_trim.py > ip/ctia_trim.sp
	$(PYTHON) ip/gen_pseudores.py > ip/ctia_pseudores.sp

# every bench once at tt, with its wall time, on the drawn blocks. A bench that gives no figure fails
# the target; a missed row is printed (signoff sim exits 1 for either).
sim: layout
	@mkdir -p build/sim
	@printf '%-10s %8s  %s\n' bench ms 'figures at tt (drawn blocks extracted)'
	@failed=""; \
	for b in $(BENCHES); do \
	  t0=$$(date +%s%N); \
	  $(SIGNOFF) sim signoff/ctia.toml $$b --corner tt --samples 0 --out build/sim/$$b > build/sim/$$b.log 2>&1; \
	  status=$$?; \
	  t1=$$(date +%s%N); \
	  printf '%-10s %8d  %s\n' $$b $$(( (t1 - t0) / 1000000 )) "$$(head -n 1 build/sim/$$b.log)"; \
	  if [ $$status -ne 0 ] && { grep -q 'not measured' build/sim/$$b.log || ! grep -q '^row ' build/sim/$$b.log; }; then \
	    failed="$$failed $$b"; fi; \
	done; \
	if [ -n "$$failed" ]; then echo "sim: failed:$$failed (logs in build/sim/)"; exit 1; fi

# outside CI: each block's shortest bench at the crossings, into doc/crossings.md
crossings:
	$(PYTHON) benches/crossings.py -j 6

# every drawn block, then the whole macro and its LEF, from their scripts into build/layout (never
# committed); the blocks side by side, and a GDS only when its script (or the netlist it reads) is newer
BLOCK_GDS  := $(addprefix build/layout/,$(addsuffix .gds,$(BLOCK_LAYOUTS)))

layout:
	@test -n "$(PDK_ROOT)" || { echo "layout: PDK_ROOT is not set"; exit 1; }
	@mkdir -p build/layout
	@$(MAKE) --no-print-directory -j 8 build/layout/ctia.gds
	@test -s build/layout/ctia.lef || { echo "layout: no build/layout/ctia.lef"; exit 1; }

build/layout/%.gds: layout/%.tcl
	@echo "== magic layout/$*.tcl"
	@$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl > build/layout/$*.log 2>&1 \
	  || { tail -n 20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "layout: no $@"; exit 1; }

build/layout/ctia_trim.gds: ip/ctia_trim.sp
build/layout/ctia_rcomp.gds: ip/ctia_rcomp.sp
build/layout/ctia.gds: $(BLOCK_GDS)

# outside CI: the layout pictures for the datasheet, from the built GDS
layout-png: layout
	$(PYTHON_EXE) layout/png.py doc/layout $(addprefix build/layout/,$(addsuffix .gds,$(LAYOUTS)))

# OUTSIDE CI: THE MODEL'S RECORDS AND THE DATASHEET
# model-records runs the model bench at tt, slow and fast with 8 mismatch samples each; monte-carlo
# trims 1000 model dies a corner with the spreads measured there and by `make signoff`; datasheet
# draws the curves and writes the results table of doc/datasheet.md from both.
MODEL_DIR  := build/model
VALUES     := build/signoff/ctia/spec/values.csv
PLOT_VENV  := build/plot-venv
DATASHEET_RUN ?= signoff run signoff/ctia.toml

model-records:
	@for c in tt slow fast; do \
	  $(SIGNOFF) sim signoff/ctia.toml model --corner $$c --samples 8 --out $(MODEL_DIR)/$$c \
	    > $(MODEL_DIR)-$$c.log 2>&1; \
	  ! grep -q 'not measured' $(MODEL_DIR)-$$c.log \
	    && test -f $(MODEL_DIR)/$$c/spec/model/$$c/model_record.json \
	    || { tail -n 5 $(MODEL_DIR)-$$c.log; exit 1; }; \
	  grep '^row model_agreement' $(MODEL_DIR)-$$c.log; \
	done

monte-carlo:
	@test -f $(VALUES) || { echo "monte-carlo: $(VALUES) not found; run make signoff first"; exit 1; }
	$(PYTHON) -m ctia.population $(MODEL_DIR) $(VALUES) $(MODEL_DIR)/population.json

$(PLOT_VENV)/bin/python:
	$(PYTHON) -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install -q matplotlib numpy

datasheet: $(PLOT_VENV)/bin/python
	@test -f $(MODEL_DIR)/population.json || { echo "datasheet: run make model-records monte-carlo first"; exit 1; }
	@mkdir -p doc/plots
	$(PLOT_VENV)/bin/python doc/plots.py $(MODEL_DIR)/population.json $(VALUES) doc/datasheet.md doc/plots "$(DATASHEET_RUN)"

test: pytest layout signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# The drawn blocks run niced in the background while the macro takes every core, because their DRC
# and LVS run on one thread and fill the macro's idle tail.
BLOCK_CONFIGS := $(filter-out signoff/ctia.toml,$(CONFIGS))

signoff:
	@test -f signoff/ctia.toml || { echo "no signoff/ctia.toml"; exit 1; }
	@rm -rf build/blocks; mkdir -p build/blocks
	@for c in $(BLOCK_CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  ( nice -n 10 $(SIGNOFF) run -j 2 $$c > build/blocks/$$n.log 2>&1; echo $$? > build/blocks/$$n.status ) & \
	done; \
	echo "== signoff run signoff/ctia.toml"; \
	$(SIGNOFF) run signoff/ctia.toml; macro=$$?; \
	wait; \
	failed=""; [ $$macro -eq 0 ] || failed=" ctia"; \
	for c in $(BLOCK_CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  echo "== signoff run $$c"; cat build/blocks/$$n.log; \
	  [ "$$(cat build/blocks/$$n.status 2>/dev/null)" = 0 ] || failed="$$failed $$n"; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff: failed:$$failed"; exit 1; fi

pending:
	@echo "== signoff/pending: open items (printed, not skipped)"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "(none)"; fi
