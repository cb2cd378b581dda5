PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := func ac noise power startup stab_dm stab_cmfb stab_servo stab_sink trim tempco ota pr sink trim_ron large

.PHONY: sim test pytest signoff pending netlists crossings

netlists:
	$(PYTHON) ip/gen_cfb.py > ip/ctia_cfb.sp
	$(PYTHON) ip/gen_trim.py > ip/ctia_trim.sp
	$(PYTHON) ip/gen_pseudores.py > ip/ctia_pseudores.sp

# every bench once at tt, with its wall time
sim:
	@mkdir -p build/sim
	@printf '%-10s %8s  %s\n' bench ms 'figures at tt (schematic)'
	@for b in $(BENCHES); do \
	  t0=$$(date +%s%N); \
	  line=$$($(SIGNOFF) sim signoff/ctia.toml $$b --corner tt --samples 0 --out build/sim/$$b 2>&1 | head -n 1); \
	  t1=$$(date +%s%N); \
	  printf '%-10s %8d  %s\n' $$b $$(( (t1 - t0) / 1000000 )) "$$line"; \
	done

# outside CI: each block's shortest bench at the crossings, into doc/crossings.md
crossings:
	$(PYTHON) benches/crossings.py -j 6

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c || exit 1; done

pending:
	@echo "== signoff/pending: open items (printed, not skipped)"
	@cat signoff/pending
