PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := func ac noise power startup stab_dm stab_cmfb stab_servo stab_sink trim tempco ota pr sink trim_ron large

.PHONY: sim test pytest layout layout-png signoff pending netlists crossings

MAGIC   ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))

netlists:
	$(PYTHON) ip/gen_cfb.py > ip/ctia_cfb.sp
	$(PYTHON) ip/gen_trim.py > ip/ctia_trim.sp
	$(PYTHON) ip/gen_pseudores.py > ip/ctia_pseudores.sp

# every bench once at tt, with its wall time
sim:
	@mkdir -p build/sim
	@printf '%-10s %8s  %s\n' bench ms 'figures at tt (drawn blocks extracted)'
	@for b in $(BENCHES); do \
	  t0=$$(date +%s%N); \
	  line=$$($(SIGNOFF) sim signoff/ctia.toml $$b --corner tt --samples 0 --out build/sim/$$b 2>&1 | head -n 1); \
	  t1=$$(date +%s%N); \
	  printf '%-10s %8d  %s\n' $$b $$(( (t1 - t0) / 1000000 )) "$$line"; \
	done

# outside CI: each block's shortest bench at the crossings, into doc/crossings.md
crossings:
	$(PYTHON) benches/crossings.py -j 6

# every drawn block from its script into build/layout (never committed)
layout:
	@test -n "$(PDK_ROOT)" || { echo "layout: PDK_ROOT is not set"; exit 1; }
	@mkdir -p build/layout
	@for b in $(LAYOUTS); do \
	  echo "== magic layout/$$b.tcl"; \
	  $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$$b.tcl > build/layout/$$b.log 2>&1 \
	    || { tail -n 20 build/layout/$$b.log; exit 1; }; \
	  test -s build/layout/$$b.gds || { echo "layout: no build/layout/$$b.gds"; exit 1; }; \
	done

# outside CI: the layout pictures for the datasheet, from the built GDS
layout-png: layout
	$(PYTHON_EXE) layout/png.py doc/layout $(addprefix build/layout/,$(addsuffix .gds,$(LAYOUTS)))

test: pytest layout signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c || exit 1; done

pending:
	@echo "== signoff/pending: open items (printed, not skipped)"
	@cat signoff/pending
