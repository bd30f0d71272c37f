CONFIG := signoff/wanstep.toml
CORNER ?= tt
CORES ?= $(shell nproc)
# The loop bench and the characterisation of the model and compare benches run three ngspice each, so signoff
# gets half the cores as jobs. With every core as a job, 17 to 20 ngspice ran on 8 cores and each bench took
# about 1.5 times its CPU minutes.
JOBS ?= $(shell n=$$(( $(CORES) / 2 )); [ $$n -ge 1 ] || n=1; echo $$n)

# PYTHON ENVIRONMENT
# Every target runs in a virtual environment under build/, so nothing depends on HOME or on a writable
# system interpreter. It sees the image's own packages (klayout among them) and adds the ones below.
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python
PACKAGES := numpy==2.4.6 scipy==1.17.1 matplotlib==3.11.2 pytest==9.2.0 cocotb==2.1.0
export PATH := $(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

$(VENV)/ready:
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check $(PACKAGES)
	$(PYTHON) -c "import numpy, scipy, matplotlib, pytest, cocotb"
	touch $@

env: $(VENV)/ready

.PHONY: env sw layout layout-plots datasheet-plots loop compare loop-rest loop-skew loop-presets loop-bench-presets loop-transistors bench vco-sweep vco-presets acquire-presets injector-presets spur-presets characterise-presets injector-hold crossings model-cases phase-noise-plot rtl reset logic flow unit signoff test clean

# MAIN JOB
loop: $(VENV)/ready layout
	signoff sim $(CONFIG) loop --corner $(CORNER)

compare: $(VENV)/ready layout
	signoff sim $(CONFIG) compare --corner $(CORNER)

# SETTLING RUNS FROM THE PREDICTED REST
# The characterisation, the top-level pilots, the stand-in fitted in closed form, and two settling runs started
# four tracking steps off the rest that the fitted model predicts, held 40 cycles and tracking 20, then the run
# step on transistors. About 37 CPU minutes a corner, and its lock figures are not met yet, so it is not a CI
# bench. Record the figures in doc/loop_runs.md.
LOOP_CELLS := "coil", "vco", "injector", "pulsegen", "sampler", "stepper", "pfd", "pfdwidth", "chargepump", \
	"loopfilter", "bias", "buffer", "div2", "counter"
loop-rest: $(VENV)/ready layout
	@mkdir -p build
	printf 'include = "$(CONFIG)"\npatience = 4\n[[bench]]\nname = "loop_rest"\ncommand = "python3 benches/compare_bench.py loop"\ncell = [%s]\nminutes = 60\n' '$(LOOP_CELLS)' > build/loop_rest.toml
	signoff sim build/loop_rest.toml loop_rest --corner $(CORNER)

# SAMPLING INSTANT
# The loop bench's skew measurement alone, from its presets: the pilot, a pull run on the top level and up to
# three sweeps of the phase sampler's decisions, one ngspice at a time, about 20 CPU minutes. SCLK_DELAY=10e-12
# runs its check, a copy of the top level whose phase sampler takes sclk that much later.
SCLK_DELAY ?=
loop-skew: $(VENV)/ready layout
	printf 'include = "$(CONFIG)"\npatience = 4\n' > build/loop_skew_$(CORNER).toml
	WANSTEP_LOOP_SKEW=only WANSTEP_SCLK_DELAY=$(SCLK_DELAY) signoff sim build/loop_skew_$(CORNER).toml loop --corner $(CORNER)

# LOOP PRESETS
# Long free runs of the transistor and stand-in oscillators at one corner, and the stand-in's response to its
# own parameters, written to benches/loop_presets/CORNER.json, which is committed. Rerun at every corner after a
# change to the oscillator, the injector, the pulse path, the samplers or the bias. PRESET_JOBS sets how many
# ngspice runs go at once.
PRESET_JOBS ?= 3
loop-presets: $(VENV)/ready layout
	@mkdir -p build
	printf 'include = "$(CONFIG)"\npatience = 4\n[[bench]]\nname = "loop_presets"\ncommand = "python3 benches/compare_bench.py presets"\ncell = [%s]\nminutes = 40\n' '$(LOOP_CELLS)' > build/loop_presets.toml
	WANSTEP_PRESETS_JOBS=$(PRESET_JOBS) WANSTEP_PRESETS_OUT=$(CURDIR)/benches/loop_presets/$(CORNER).json signoff sim build/loop_presets.toml loop_presets --corner $(CORNER)

# LOOP BENCH PRESETS
# The loop bench's lock point, both pull curves and fitted stand-in at each corner, kept in
# benches/loop_bench_presets.json, which is committed. The bench then runs only the short runs that check them.
# Rerun this after a change to any block or stand-in, and commit the file. Each corner runs the whole loop bench.
loop-bench-presets: $(VENV)/ready layout
	for corner in $(PRESET_CORNERS); do \
		WANSTEP_LOOP_PRESETS=1 signoff sim $(CONFIG) loop --corner $$corner; \
	done

# SETTLING RUNS ON TRANSISTORS
# Both settling runs with every block as transistors, about an hour of CPU each, so not a CI bench.
# Record the figures in doc/loop_runs.md. The configuration is written under build/ with every
# time-out stretched, so that signoff/ holds only the sign-off configuration.
loop-transistors: $(VENV)/ready layout
	@mkdir -p build
	printf 'include = "$(CONFIG)"\npatience = 6\n' > build/loop_transistors.toml
	WANSTEP_SETTLING=transistors signoff sim build/loop_transistors.toml loop --corner $(CORNER)

# ONE BENCH AT ONE CORNER
bench: $(VENV)/ready layout
	@test -n "$(BENCH)" || { echo "usage: make bench BENCH=name [CORNER=tt]"; exit 2; }
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# FULL OSCILLATOR SWEEP
# Every bank code at 11 vtunes from kick starts, written to doc/vco_sweep.md (and doc/vco_tuning.png where
# matplotlib is installed). About 90 CPU minutes, so the configuration under build/ stretches the time-out.
JOBS ?= 3
vco-sweep: $(VENV)/ready
	@mkdir -p build
	printf 'include = "$(CONFIG)"\npatience = 12\n' > build/vco_sweep.toml
	VCO_SWEEP=1 VCO_JOBS=$(JOBS) signoff sim build/vco_sweep.toml vco --corner $(CORNER)

# INJECTOR PRESETS
# The injector's hold runs start from the slow nodes that the bench's own long run settles to, kept per corner
# in benches/injector_presets.json. Rerun this after a change to the oscillator, bias, injector, pulse path or
# samplers, and commit the file. Each corner also runs the bench's pull sweep.
PRESET_CORNERS ?= tt ss_hot ff_cold
injector-presets: $(VENV)/ready
	for corner in $(PRESET_CORNERS); do \
		INJECTOR_PRESETS=1 signoff sim $(CONFIG) injector --corner $$corner; \
	done

# SPUR PRESETS
# The spur bench's free runs start from the slow nodes that its own long run settles to, and its locked runs from a
# snapshot of every node at the end of a 24-cycle locked run, with the fref that lands each run on its detuning,
# kept per corner in benches/spur_presets.json. Rerun this after a change to the oscillator, bias, injector, pulse
# path, samplers, pump or filter, and commit the file. Making them takes 20 to 23 wall minutes a corner, over the
# bench's time-out, so the configuration under build/ stretches it.
spur-presets: $(VENV)/ready
	@mkdir -p build
	printf 'include = "$(CONFIG)"\npatience = 3\n' > build/spur_presets.toml
	for corner in $(PRESET_CORNERS); do \
		SPUR_PRESETS=1 signoff sim build/spur_presets.toml spur --corner $$corner; \
	done

# CHARACTERISATION PRESETS
# The same for the characterisation that the model and compare benches make, kept in
# benches/characterise_presets.json with the final brackets of the full sampler and width searches. Each part
# is kept under a digest of the blocks its deck reaches, so a bench that finds another digest runs that part
# in full. Each corner runs the model bench.
characterise-presets: $(VENV)/ready layout
	for corner in $(PRESET_CORNERS); do \
		CHARACTERISE_PRESETS=1 signoff sim $(CONFIG) model --corner $$corner; \
	done

# ACQUISITION PRESETS
# The acquisition bench's long runs and passes from both ends of the tuning, written into
# benches/acquire_presets.json under a digest of the cells, the top level and the deck. Rerun this after a change
# to any block on the oscillator's or the divider's path, and commit the file. The configuration under build/
# stretches the time-out for the long runs.
acquire-presets: $(VENV)/ready layout
	@mkdir -p build
	printf 'include = "$(CONFIG)"\npatience = 4\n' > build/acquire_presets.toml
	for corner in $(PRESET_CORNERS); do \
		ACQUIRE_PRESETS=long signoff sim build/acquire_presets.toml acquire --corner $$corner; \
	done

# OSCILLATOR PRESETS
# The oscillator bench's long run and jump runs, kept in benches/vco_presets.json.
vco-presets: $(VENV)/ready
	for corner in $(PRESET_CORNERS); do \
		VCO_PRESETS=1 signoff sim $(CONFIG) vco --corner $$corner; \
	done

# INJECTOR HOLD RUNS
# The bench's pull sweep, then 30 reference cycles detuned 1 MHz each way, about 10 CPU minutes beyond the
# sweep, so not a CI bench. Record the figures in doc/injector_hold.md.
injector-hold: $(VENV)/ready
	@mkdir -p build
	printf 'include = "$(CONFIG)"\npatience = 4\n' > build/injector_hold.toml
	INJECTOR_HOLD=1 signoff sim build/injector_hold.toml injector --corner $(CORNER)

# LAYOUT
# The divider's two cells, drawn by their Magic scripts into build/layout (never committed). The counter's
# script empties build/layout before it writes its device cells, so it runs first. Every bench that runs the
# divider simulates these layouts, so its target draws them first.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	rm -rf build/layout && mkdir -p build
	$(MAGIC) layout/counter.tcl < /dev/null > build/counter_magic.log 2>&1 || { cat build/counter_magic.log; exit 1; }
	$(MAGIC) layout/div2.tcl < /dev/null > build/div2_magic.log 2>&1 || { cat build/div2_magic.log; exit 1; }
	@for cell in counter div2; do test -s build/layout/$$cell.mag || { echo "build/layout/$$cell.mag not written"; exit 1; }; done

# Plots of both layouts for doc/, from the GDS that Magic writes.
layout-plots: layout
	cd build/layout && printf 'load counter\ngds write counter\nquit -noprompt\n' | $(MAGIC) > ../counter_gds.log 2>&1
	$(PYTHON_EXE) layout/plot.py build/layout/div2.gds div2 doc/div2_layout.png
	$(PYTHON_EXE) layout/plot.py build/layout/counter.gds counter doc/counter_layout.png

# DATASHEET PLOTS
# The tuning curves and the start-up transient in doc/, drawn from the model fitted at tt.
# With MODEL_FIT, a model bench's run folder at tt, the plots take that run's fit and characterisation.
datasheet-plots: $(VENV)/ready
	$(PYTHON) -m model.plots doc $(if $(MODEL_FIT),--parameters $(MODEL_FIT)/parameters.json --measurements $(MODEL_FIT)/measurements.json)

# LOGIC
# Synthesis must end with no latch and no combinational loop, because slang turns an incomplete
# always_comb into a loop rather than a latch.
RTL := $(sort $(wildcard rtl/*.sv))

rtl:
	@test -n "$(RTL)" || { echo "no RTL under rtl/"; exit 1; }
	@mkdir -p build/rtl
	yosys -q -l build/rtl/yosys.log -p 'read_slang $(RTL); synth -top wanstep_logic; check -assert; select -assert-none t:$$_DLATCH* t:$$dlatch* t:$$adlatch* t:$$_SR_* t:$$sr'

reset: $(VENV)/ready
	signoff sim $(CONFIG) reset --corner tt

logic: $(VENV)/ready
	signoff sim $(CONFIG) logic --corner tt

# The kit's stock OpenROAD flow on the logic, in build/flow, with slack read back at its slow and fast corners.
# The system's Python runs the script and the flow, because python3 on PATH and $PYTHON_EXE can lead into
# HOME. With the run folder's own HOME, nothing in the user's is read.
flow:
	/usr/bin/python3 benches/flow.py

# MODEL CASE
# model_tt.json is written by the fit from the measurement file beside it and is never edited by hand.
model-cases: $(VENV)/ready
	$(PYTHON) -m model.fit tests/cases/measurements_tt.json tests/cases/model_tt.json

# PHASE NOISE PLOT
# The model bench at tt, then its phase noise by source from the run folder to doc/phase_noise.png, which is
# committed. Every curve is an estimate from the ISF and .noise, not a noise simulation.
MODEL_RUN := build/signoff/wanstep.sim.model/spec/model/tt
phase-noise-plot: $(VENV)/ready
	signoff sim $(CONFIG) model --corner tt
	$(PYTHON) -m model.phase_noise_plot $(MODEL_RUN)/noise/phase_noise.json doc/phase_noise.png

# CROSSINGS OF THE RANGES
# Each block's shortest bench at the four crossing corners, not a CI bench: on a loaded machine about
# 40 core-minutes of decks, an hour for each injector run and a quarter of an hour for each oscillator run.
# Two benches run at once, each with one ngspice. The table goes to build/crossings/table.md and the
# figures to doc/crossings.md. BENCHES="vco bias" runs only those, CROSSING_JOBS=1 one at a time.
CROSSING_JOBS ?= 2
crossings: $(VENV)/ready layout
	$(PYTHON) benches/crossings.py all --jobs $(CROSSING_JOBS) $(foreach name,$(BENCHES),--bench $(name))

# BRING-UP CODE
# The C bring-up library that the ctypes wrapper in sw/bringup.py loads. It is compiled as C++.
SW_FLAGS := -O2 -Wall -Wextra -Werror -fPIC -shared
sw: build/sw/libwanstep_bringup.so

build/sw/libwanstep_bringup.so: sw/wanstep_bringup.c sw/wanstep_bringup.h
	@mkdir -p build/sw
	g++ $(SW_FLAGS) -o $@ sw/wanstep_bringup.c

# TESTS
# pytest exits 5 when it collects nothing, which must fail like any other error
unit: $(VENV)/ready sw
	@$(PYTHON) -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no tests"; exit 1; fi; exit $$status

# Every configuration under signoff/ is run, the limits files it includes aside, and a failed one fails
# the target only after the others have run.
CONFIGS := $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml)))

signoff: $(VENV)/ready layout
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run -j $(JOBS) $$config"; signoff run -j $(JOBS) $$config || status=1; \
	done; exit $$status

test: rtl unit signoff

clean:
	rm -rf build
