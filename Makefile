SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac noise p1db dc stability function
CORNERS := typical slow_cold slow_hot fast_cold fast_hot

.PHONY: check test signoff typical attenuator-corners hbt-nodes

# Tests, then the whole sign-off of every configuration, then the open items
check: test
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# The whole IP at the typical corner, without mismatch samples
typical:
	@for bench in $(BENCHES); do echo "== $$bench"; $(SIGNOFF) sim signoff/vga.toml $$bench --corner typical --samples 0 || exit 1; done

# The attenuator alone at the five corners
attenuator-corners:
	@for corner in $(CORNERS); do echo "== $$corner"; $(SIGNOFF) sim signoff/vga.toml attenuator --corner $$corner --samples 0 || exit 1; done

hbt-nodes:
	$(PYTHON) benches/hbts.py
