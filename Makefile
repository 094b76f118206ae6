# Vanlume: make sim runs the main job (sp and pulse at typical) and prints the results;
# make test runs the measurement code's tests, then the whole sign-off on every
# configuration in signoff/, then prints the pending list.
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3

.PHONY: sim op test pytest signoff pending clean

sim:
	signoff sim signoff/vanlume.toml sp --corner typ
	signoff sim signoff/vanlume.toml pulse --corner typ
	@echo
	@cat build/signoff/vanlume.sim.sp/spec/table.md build/signoff/vanlume.sim.pulse/spec/table.md

# operating point of the stacked stage at every corner (design review DR5)
op:
	for c in typ slow_hot slow_cold fast_cold; do signoff sim signoff/vanlume.toml op --corner $$c; done

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest tests -q

signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
