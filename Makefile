# Vanlume
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := typ slow_hot slow_cold fast_cold
CROSSINGS := slow_hot_lowres slow_cold_lowres fast_hot_low fast_hot_low_highres fast_cold_highres \
             sf_cold_low sf_hot_high fs_cold_low fs_hot_high
comma := ,
space := $(subst ,, )
list = $(subst $(space),$(comma),$(strip $(1)))
export PDK_ROOT ?= /opt/pdk
VENV := .venv
PYTHON := $(VENV)/bin/python
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
SIM := signoff sim signoff/vanlume.toml
RECORDS := build/records
MODEL_RUN := build/signoff/vanlume.sim.model/spec/model/typ
IVERILOG := iverilog -g2012 -I model
PRFS := 1e6 10e6 50e6 200e6
SPEC_LIMITS := --limit "s21_min_db>=9" --limit "flatness_db<=3" --limit "s11_max_db<=-5" \
               --limit "s22_max_db<=-6" --limit "mu_min>1"
LEADS := 0 0.01n 0.02n 0.03n 0.04n 0.05n 0.06n 0.07n 0.08n 0.09n 0.1n 0.15n 0.2n
PAIRS := k13 k35 k24 k46 k57 k67

.PHONY: setup sim layout cells op pdlegs dr2 ground_lead kick coupling ramps crossings merged_check p1db_long p1db_plateaus plots duty_plot picture \
        model_typ model_reference spectra linearity test pytest signoff pending clean

# install the Python packages in a virtual environment
# The system's python3 may be externally managed, so every Python call here and every post
# command in signoff/ runs from the project's own environment.
setup: $(VENV)/installed

$(VENV)/installed:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scikit-rf matplotlib pytest
	touch $@

# run the main job at typical
sim: layout
	$(SIM) sp --corner typ
	$(SIM) pulse --corner typ
	@echo
	@cat build/signoff/vanlume.sim.sp/spec/table.md build/signoff/vanlume.sim.pulse/spec/table.md

# draw the core, extract it and merge each device's fingers into one instance
# The merged netlist is the one signed off. Both netlists are removed first, so that a layout
# that no longer matches its schematic leaves none behind: then the target ends without one,
# and signoff's lvs and pex checks fail on it (fault F3 is caught that way). The extraction
# runs with the configuration's merged netlist unset, since it does not exist yet.
EXTRACTED := build/extracted/vanlume_core.spice
MERGED := build/merged/vanlume_core.spice
layout: setup
	mkdir -p build/gds build/merged
	rm -f $(EXTRACTED) $(MERGED)
	$(KLAYOUT) -r layout/core.py
	signoff extract -D merged= signoff/vanlume_core.toml vanlume_core || \
	  echo "layout: no sign-off netlist, since the drawn core does not match its schematic"
	if [ -f $(EXTRACTED) ]; then $(PYTHON) layout/merge.py $(EXTRACTED) $(MERGED); fi

# draw the bias cell alone, for its own DRC and LVS
cells:
	mkdir -p build/gds
	$(KLAYOUT) -r layout/bias.py

# print the operating point at every corner and crossing, on the schematic
op:
	mkdir -p $(RECORDS)
	$(SIM) op --schematic --corner $(call list,$(CORNERS) $(CROSSINGS)) | tee $(RECORDS)/op.txt

# print each leg's supply current in power-down at the four corners and fast_hot_low, on the schematic
pdlegs:
	mkdir -p $(RECORDS)
	$(SIM) pdlegs --schematic --corner $(call list,$(CORNERS) fast_hot_low) | tee $(RECORDS)/pdlegs.txt

# run sp at typical with the down-bond at 0.2 nH and at about zero
dr2: layout
	for l in 0.2e-9 1e-15; do \
	  $(SIM) sp --corner typ --samples 0 --at lgnd=$$l > /dev/null; \
	  echo "lgnd = $$l"; $(PYTHON) -m meas.sparams build/signoff/vanlume.sim.sp/spec/sp/typ*/sp.s2p; done

# sweep a lead shared by both ports' returns and the supply's, at typical
# Steps of 10 pH up to 0.1 nH find the largest lead that keeps every figure within its limit.
ground_lead: layout
	mkdir -p $(RECORDS)
	{ echo "== ports at their own pads, down-bond 0.2 nH (sp bench)"; \
	  $(SIM) sp --corner typ --samples 0; \
	  for c in $(CORNERS); do \
	    echo "== corner $$c: both ports through one common lead"; \
	    $(SIM) ground_lead --corner $$c --samples 0 --at lgnd=$(call list,$(LEADS)); done; \
	} 2>&1 | $(PYTHON) -m meas.sweep $(SPEC_LIMITS) --largest lgnd | tee $(RECORDS)/ground_lead.txt

# kick d2, then g3, at fast_cold with the amplifier idle, at two kick sizes
# The two sizes must give the same modes, which shows that the kick keeps the amplifier linear.
kick: layout
	mkdir -p $(RECORDS)
	{ echo "== kicks of 0.25 and 0.5 mA peak, 20 ps, into d2 at 1 ns and g3 at 11 ns, fast_cold"; \
	  $(SIM) kick --corner fast_cold --samples 0 --at kick=0.25m,0.5m; \
	  for run in build/signoff/vanlume.sim.kick/spec/kick/*/; do \
	    echo "== $$run"; cat $$run/post.log; done; \
	} 2>&1 | tee $(RECORDS)/kick.txt

# couple neighbouring inductors at typical, with every choice of signs
# Each pair alone at k = 0.3 first, to show that every K line couples.
coupling: layout
	mkdir -p $(RECORDS)
	{ echo "== uncoupled"; \
	  $(SIM) coupling --corner typ --samples 0; \
	  echo "== check: each pair alone at k = 0.3"; \
	  for pair in $(PAIRS); do $(SIM) coupling --corner typ --samples 0 --at $$pair=0.3; done; \
	  for k in 0.02 0.05; do \
	    echo "== k = $$k on every neighbouring pair, every choice of signs"; \
	    $(SIM) coupling --corner typ --samples 0 $(foreach pair,$(PAIRS),--at $(pair)=$$k$(comma)-$$k); done; \
	} 2>&1 | $(PYTHON) -m meas.sweep $(SPEC_LIMITS) | tee $(RECORDS)/coupling.txt

# start up with vdd present at t = 0, and from 10 ns and 1 ms ramps, at every corner
ramps: layout
	mkdir -p $(RECORDS)
	$(SIM) startup --corner $(call list,$(CORNERS)) --samples 0 --at ramp=0,10n,1m | tee $(RECORDS)/ramps.txt

# run the crossing grid under 10 mismatch samples
crossings: layout
	mkdir -p $(RECORDS)
	signoff sim benches/grid.toml sp p1db headroom --samples 10 | tee $(RECORDS)/crossings.txt

# run sp and p1db on the merged netlist and on Magic's own, one device a finger, at two corners
MERGE_CORNERS := typ slow_hot
merged_check: layout
	mkdir -p $(RECORDS)
	{ for c in $(MERGE_CORNERS); do \
	    echo "== $$c, merged netlist"; start=$$(date +%s); \
	    $(SIM) sp p1db --corner $$c --samples 0 -j 1 --out build/compare/merged_$$c || exit 1; \
	    echo "sp and p1db took $$(( $$(date +%s) - start )) s"; \
	    echo "== $$c, Magic's netlist"; start=$$(date +%s); \
	    $(SIM) -D merged= sp p1db --corner $$c --samples 0 -j 1 --out build/compare/split_$$c || exit 1; \
	    echo "sp and p1db took $$(( $$(date +%s) - start )) s"; \
	    echo "== $$c, merged against Magic's, 0.1-20 GHz"; \
	    $(PYTHON) -m meas.sparams build/compare/merged_$$c/spec/sp/$$c/sp.s2p \
	      --against build/compare/split_$$c/spec/sp/$$c/sp.s2p || exit 1; \
	  done; } 2>&1 | tee $(RECORDS)/merged_check.txt

# run p1db at slow_hot with plateaus four times longer
p1db_long: layout
	mkdir -p $(RECORDS)
	$(SIM) p1db --corner slow_hot --samples 0 --at stretch=1,4 | tee $(RECORDS)/p1db_long.txt

# run p1db with its 7 plateaus and with all 14 at every corner and sample of its rows
p1db_plateaus: layout
	mkdir -p $(RECORDS)
	$(SIM) p1db --at plateaus=7,14 | tee $(RECORDS)/p1db_plateaus.txt
	$(PYTHON) -m meas.sweep --pair plateaus --values build/signoff/vanlume.sim.p1db/spec/values.csv \
	  | tee -a $(RECORDS)/p1db_plateaus.txt

# draw the datasheet's plots from sims on the extraction, no mismatch
# The worst-case lines come from the last signoff run's values.csv, when there is one.
VALUES := $(wildcard build/signoff/vanlume/spec/values.csv)
plots: layout picture
	mkdir -p build/plots
	for c in $(CORNERS); do \
	  $(SIM) sp --corner $$c --samples 0 && \
	  cp build/signoff/vanlume.sim.sp/spec/sp/$$c/sp.s2p build/plots/sp_$$c.s2p || exit 1; done
	for c in $(CORNERS); do \
	  $(SIM) p1db --corner $$c --samples 0 --at plateaus=14 && \
	  cp build/signoff/vanlume.sim.p1db/spec/p1db/$${c}_plateaus_*/p1db.txt build/plots/p1db_$$c.txt || exit 1; done
	$(SIM) pulse --corner typ --samples 0
	cp build/signoff/vanlume.sim.pulse/spec/pulse/typ/pulse.txt build/plots/pulse_typ.txt
	PYTHONPATH=. $(PYTHON) doc/plot_datasheet.py --out doc $(if $(VALUES),--values $(VALUES)) \
	  --sp $(foreach c,$(CORNERS),$(c)=build/plots/sp_$(c).s2p) \
	  --p1db $(foreach c,$(CORNERS),$(c)=build/plots/p1db_$(c).txt) \
	  --pulse build/plots/pulse_typ.txt
	$(MAKE) duty_plot

# plot the duty bench at typ on the extraction: doc/duty.png
duty_plot: layout
	mkdir -p build/plots
	$(SIM) duty --corner typ --samples 0
	cp build/signoff/vanlume.sim.duty/spec/duty/typ/duty.txt build/plots/duty_typ.txt
	cp build/signoff/vanlume.sim.duty/spec/duty/typ/duty_on.txt build/plots/duty_on_typ.txt
	PYTHONPATH=. $(PYTHON) doc/plot_datasheet.py --out doc --duty build/plots/duty_typ.txt build/plots/duty_on_typ.txt

# draw the layout picture
picture: layout
	$(KLAYOUT) -r doc/plot_layout.py -rd gds=build/gds/vanlume_core.gds -rd png=doc/layout.png

# fit the model to the extracted core at typ
model_typ: layout
	mkdir -p build/model
	$(SIM) model --corner typ
	cp $(MODEL_RUN)/fit.svh build/model/fit.svh

# write the model bench's reference table from the transistors at typ
model_reference: model_typ
	$(PYTHON) -m model.reference $(MODEL_RUN) tests/cases/model_reference.csv

# play pulse trains through the model and draw their spectra against the emission mask
spectra: model_typ
	mkdir -p $(RECORDS)
	$(IVERILOG) -I build/model -o build/model/train.vvp model/vanlume.sv model/train_tb.sv
	for prf in $(PRFS); do \
	  vvp -n build/model/train.vvp +prf=$$prf +span=2e-6 +out=build/model/train_$$prf.txt || exit 1; done
	$(PYTHON) -m model.spectrum doc/spectrum.png $(foreach p,$(PRFS),$(p)=build/model/train_$(p).txt) \
	  | tee $(RECORDS)/spectra.txt

# sweep gain and phase against input power at 4, 6 and 8 GHz on the model
linearity: model_typ
	mkdir -p $(RECORDS)
	$(IVERILOG) -I build/model -o build/model/sweep.vvp model/vanlume.sv model/sweep_tb.sv
	vvp -n build/model/sweep.vvp | tee $(RECORDS)/linearity_sweep.txt > build/model/sweep.txt
	$(PYTHON) -m model.linearity build/model/sweep.txt | tee $(RECORDS)/linearity.txt

test: layout pytest signoff pending

pytest:
	$(PYTHON) -m pytest tests -q

signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
