# lichen-dq build, tests, benches and plots
BUILD    := build/cmake
CONFIG   := signoff/lichen_dq.toml
JOBS     ?= $(shell nproc)
SIM      := build/signoff/lichen_dq.sim

.PHONY: all setup tools test lint synth-check lane layout signoff sweeps crossings plots clean

all: tools

# compilers and cmake from Debian when they are missing
setup:
	@command -v cmake >/dev/null && command -v g++ >/dev/null || \
	  (apt-get update -q && apt-get install -y -q --no-install-recommends cmake g++ make)

tools: setup
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD) -j $(JOBS)

test: tools
	ctest --test-dir $(BUILD) --output-on-failure -j $(JOBS)

# Verilator lint and Yosys synthesis of the logic, the same checks that CTest runs
lint:
	bench/logic/lint.sh

synth-check:
	bench/logic/synth_check.sh rtl build/logic/synth

# rx_slice drawn by its script, and the drawn view of its schematic for LVS: the block files
# less their wire estimates, which the lane keeps until it simulates the extracted slice
DRAWN := rx_slice rx_slicer rx_srlatch rx_dfemux

layout: $(DRAWN:%=build/drawn/%.sp)
	@python3 -c "import gdstk" 2>/dev/null || python3 -m pip install -q gdstk==1.0.2
	python3 layout/rx_slice.py

build/drawn/%.sp: analog/%.sp
	@mkdir -p build/drawn
	sed '/^cwire_/d' $< > $@

# transistor lane at the typical corner
lane: tools
	signoff sim $(CONFIG) lane --corner tt

signoff: tools
	signoff run $(CONFIG) -j $(JOBS)

# gm/ID, inverter delay and rppd tables used for sizing
sweeps:
	signoff sim $(CONFIG) gmid_nmos gmid_pmos delay_inv ladder_rppd --corner tt

# Each bench once at the crossings of process, supply, temperature and passives that the
# locked corners leave out, one corner after another. A bench that fails or cannot run is
# listed at the end and fails the target, after the rest have run.
CROSS_CONFIG  := bench/crossings.toml
CROSS_CORNERS := slow_cold fast_hot_low ss_bcs ff_wcs
# bump_step is left out, because it holds no kit device and its row is set at tt.
CROSS_BENCHES := bias_startup bias_sink vref_bounce amp_corners ladder_taps tapsel_settle \
                 slicer_resolve slice_011 deser_reads deskew_codes restore_duty gate_steps \
                 first_edge div_reset

crossings: tools
	@failed=""; \
	for corner in $(CROSS_CORNERS); do \
	  for bench in $(CROSS_BENCHES); do \
	    signoff sim $(CROSS_CONFIG) $$bench --corner $$corner || failed="$$failed $$bench/$$corner"; \
	  done; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings failed:$$failed"; exit 1; fi; \
	echo "crossings: every bench ran and held its rows"

# Doc plots, with matplotlib from Debian where it is missing. Debian's own interpreter is named,
# because a python3 earlier on the PATH does not see Debian's packages. The eye comes from a
# segmented lane run at tt, which is made first when there is none.
PLOT_PYTHON := /usr/bin/python3
PYTHON_EXE ?= python3
LANE_TT := $(SIM).lane/spec/lane/tt
MODEL := $(SIM).model/spec/model

plots: tools
	@$(PLOT_PYTHON) -c "import matplotlib" 2>/dev/null || \
	  (apt-get update -q && apt-get install -y -q --no-install-recommends python3-matplotlib)
	signoff sim $(CONFIG) channel_s21 --corner tt
	$(PLOT_PYTHON) plots/channel_plot.py $(SIM).channel_s21/spec/channel_s21/tt/channel_s21_dec.txt doc/channel_loss.png
	test -f $(LANE_TT)/stream1/lane.txt || signoff sim $(CONFIG) lane --corner tt
	$(PLOT_PYTHON) plots/eye_plot.py $(LANE_TT) 1.2 doc/eye_tt.png
	test -f $(MODEL)/tt/model/trace.txt || signoff sim $(CONFIG) model --corner tt
	$(PLOT_PYTHON) plots/trace_plot.py $(MODEL)/tt/model/trace.txt "Pin 0 through training at tt (link model)" doc/training_trace.png
	test -f $(MODEL)/slow/model/bathtub.txt || signoff sim $(CONFIG) model --corner slow
	$(PLOT_PYTHON) plots/bathtub_plot.py $(MODEL)/slow/model/bathtub.txt "Sampling window at slow, worst pin and phase (link model, estimate)" doc/bathtub.png
	$(MAKE) layout
	$(PYTHON_EXE) plots/layout_plot.py build/gds/rx_slice.gds doc/layout_rx_slice.png

clean:
	rm -rf build
