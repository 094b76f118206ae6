# Vanlume: make sim runs the main job (sp and pulse at typical) and prints the results;
# make test runs the measurement code's tests, then the whole sign-off on every
# configuration in signoff/, then prints the pending list.
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
VENV := .venv
PYTHON := $(VENV)/bin/python

.PHONY: setup sim op dr2 plots test pytest signoff pending clean

# install the packages that meas/ and the tests import
# The system's python3 may be externally managed, so they go into a virtual environment in
# the project, which every Python call here and every post command of signoff/ uses.
setup: $(VENV)/installed

$(VENV)/installed:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scikit-rf matplotlib pytest
	touch $@

sim:
	signoff sim signoff/vanlume.toml sp --corner typ
	signoff sim signoff/vanlume.toml pulse --corner typ
	@echo
	@cat build/signoff/vanlume.sim.sp/spec/table.md build/signoff/vanlume.sim.pulse/spec/table.md

# operating point of the stacked stage at every corner (design review DR5)
op:
	for c in typ slow_hot slow_cold fast_cold; do signoff sim signoff/vanlume.toml op --corner $$c; done

# sp at typical with the down-bond at 0.2 nH and at about zero (design review DR2)
dr2:
	for l in 0.2e-9 1e-15; do \
	  signoff sim signoff/vanlume.toml sp --corner typ --samples 0 --at lgnd=$$l > /dev/null; \
	  echo "lgnd = $$l"; $(PYTHON) -m meas.sparams build/signoff/vanlume.sim.sp/spec/sp/typ*/sp.s2p; done

# the datasheet's S-parameter page (docs/sparams.png, generated: see docs/plot_sparams.py)
plots:
	mkdir -p build/plots
	for c in typ slow_hot slow_cold fast_cold; do \
	  signoff sim signoff/vanlume.toml sp --corner $$c --samples 0 > /dev/null; \
	  cp build/signoff/vanlume.sim.sp/spec/sp/$$c/sp.s2p build/plots/$$c.s2p; done
	PYTHONPATH=. $(PYTHON) docs/plot_sparams.py docs/sparams.png $(foreach c,typ slow_hot slow_cold fast_cold,$(c)=build/plots/$(c).s2p)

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
