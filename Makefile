# epicascode

CONFIG := signoff/epicascode.toml
BENCHES := sparam gain dcpower biasloop compression kick
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)

CROSSINGS := fast_hot_low fast_hot_high hbt_slow_passive_fast_hot hbt_fast_passive_slow_cold
CROSSING_BENCHES := sparam wideband dcpower compression biasloop powerup biasctrl
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(bench).$(corner).txt))

.PHONY: all deps layout picture typical test check signoff crossings ruggedness match-loss returns damping controls logic flow two-tone trim-step-gain detector-law plots clean

all: deps layout typical

# Python packages
deps:
	$(PYTHON) -m pip install -q -r requirements.txt

# Drawn core
layout:
	$(PYTHON_EXE) layout/core.py
	$(PYTHON_EXE) layout/bias_ctrl.py
	$(PYTHON_EXE) layout/detector.py

# Picture of the drawn core for the documents
picture: layout
	$(PYTHON_EXE) layout/picture.py

# Typical-corner benches and the results table
typical:
	@for bench in $(BENCHES); do \
		echo "== $$bench at tt"; \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done
	@echo "== results at tt"
	@for bench in $(BENCHES); do tail -n +3 build/signoff/epicascode.sim.$$bench/spec/table.md; done

# Project tests
test:
	$(PYTHON) -m pytest -q tests

# What CI runs
check: deps layout test signoff

signoff:
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# Crossings of the ranges, outside CI; a row missed there is printed, not fatal
crossings: $(CROSSING_RUNS)
	@for run in $(CROSSING_RUNS); do echo "== $$run"; grep -v "^Not a sign-off" $$run; done

build/crossings/%.txt:
	@mkdir -p $(dir $@)
	-signoff sim benches/crossings.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
		--samples 0 --out build/crossings/$* > $@ 2>&1

# Rated input at the four corners and the crossings, outside CI; a row missed there is printed, not fatal
RUGGEDNESS_CORNERS := tt slow_hot slow_cold fast_cold $(CROSSINGS)
RUGGEDNESS_RUNS := $(foreach corner,$(RUGGEDNESS_CORNERS),build/ruggedness/$(corner).txt)
ruggedness: $(RUGGEDNESS_RUNS)
	@for run in $(RUGGEDNESS_RUNS); do echo "== $$run"; grep -E "^ruggedness|worst|output into" $$run; done

# The rows run at -40 C and 125 C; here each corner runs at its own temperature.
TEMP_tt := 27
TEMP_slow_hot := 125
TEMP_slow_cold := -40
TEMP_fast_cold := -40
TEMP_fast_hot_low := 125
TEMP_fast_hot_high := 125
TEMP_hbt_slow_passive_fast_hot := 125
TEMP_hbt_fast_passive_slow_cold := -40

build/ruggedness/%.txt:
	@mkdir -p $(dir $@)
	-signoff sim benches/crossings.toml ruggedness --corner $* --at temp=$(TEMP_$*) --samples 0 -j 1 \
		--out build/ruggedness/$* > $@ 2>&1
	-grep -hE "worst|output into" build/ruggedness/$*/spec/ruggedness/*/command.log >> $@

# Stage and substrate returns at twice their drawn estimates, outside CI, on a copy of the project
RETURNS := build/returns
DOUBLE_RETURNS := awk '/^Xreturn[12s] / { match($$0, /l=[0-9.]+p/); value = substr($$0, RSTART + 2, RLENGTH - 3); \
	$$0 = substr($$0, 1, RSTART - 1) "l=" 2 * value "p" } { print }'
returns: layout
	$(PYTHON_EXE) layout/returns.py
	rm -rf $(RETURNS) && mkdir -p $(RETURNS)/build
	git ls-files | tar -cf - -T - | tar -xf - -C $(RETURNS)
	cp -r build/gds $(RETURNS)/build/
	$(DOUBLE_RETURNS) circuits/epicascode.spice > $(RETURNS)/circuits/epicascode.spice
	grep "^Xreturn" $(RETURNS)/circuits/epicascode.spice
	cd $(RETURNS) && for corner in fast_cold hbt_fast_passive_slow_cold; do \
		for bench in sparam wideband; do \
			signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 --out build/$$bench.$$corner | head -1; \
		done; \
	done

# Output damping resistor in and out, with the returns doubled and a 1 nH supply lead, outside CI
DAMPING := build/damping
damping: layout
	rm -rf $(DAMPING) && mkdir -p $(DAMPING)
	for variant in with without; do \
		mkdir -p $(DAMPING)/$$variant/build && git ls-files | tar -cf - -T - | tar -xf - -C $(DAMPING)/$$variant; \
		cp -r build/gds $(DAMPING)/$$variant/build/; \
		$(DOUBLE_RETURNS) circuits/epicascode.spice > $(DAMPING)/$$variant/circuits/epicascode.spice; \
		sed -i 's/^Lsupply vsup1 vcc 0.5n/Lsupply vsup1 vcc 1n/' $(DAMPING)/$$variant/benches/fixture.spice; \
	done
	sed -i '/^XRdamp /d' $(DAMPING)/without/circuits/output_match.spice
	for variant in with without; do \
		grep -c "^XRdamp " $(DAMPING)/$$variant/circuits/output_match.spice; \
		grep "^Lsupply" $(DAMPING)/$$variant/benches/fixture.spice; \
		for corner in fast_cold hbt_fast_passive_slow_cold; do \
			for bench in sparam wideband; do \
				echo "== damping $$variant, $$bench at $$corner"; \
				(cd $(DAMPING)/$$variant && signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
					--out build/$$bench.$$corner | head -1); \
			done; \
		done; \
	done

# Loss of each matching network at tt
match-loss:
	signoff sim $(CONFIG) matchloss --corner tt --samples 0

# Bench controls from the controller's trim table
controls:
	$(PYTHON) benches/controls.py

# Controller logic bench and flow on their own
logic:
	SIGNOFF_DIR=build/logic $(PYTHON) benches/logic.py

flow:
	SIGNOFF_DIR=build/flow $(PYTHON) benches/flow.py

# Two-tone OIP3 of the extracted amplifier at tt beside the model's, outside CI
two-tone:
	signoff sim $(CONFIG) two_tone --corner tt --samples 0

# Gain through the trim step from 7 to 8 and back with a carrier at tt, outside CI
trim-step-gain:
	signoff sim benches/crossings.toml trimstep_gain --corner tt --samples 0

clean:
	rm -rf build

# Nominal detector law, fitted to the detector bench at tt and written into the bench
detector-law: layout
	-signoff sim $(CONFIG) detector --corner tt --samples 0 --out build/detector-law
	$(PYTHON) benches/detector_law.py build/detector-law/spec/detector/tt/detector_levels.txt
