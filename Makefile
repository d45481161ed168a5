# Sumlux build and test targets

VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK ?= ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

.PHONY: setup tables channel channel-check layout layout-plot lane lane-cold lane-short lane-small phase-sweep params logic flow margin-plot training-plot test signoff clean

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# gm/ID and inverter delay tables at typical
tables: setup
	$(PYTHON) bench/tables/gmid.py
	$(PYTHON) bench/tables/delay.py

# regenerate the channel ladders and the loss plot
channel: setup
	$(PYTHON) model/channel.py
	$(PYTHON) bench/plot_channel.py

# regenerate the channel ladders in memory and compare them with the committed ones
channel-check: setup
	$(PYTHON) model/channel.py --check

# draw the TIA cell into build/layout/tia.gds
layout: setup
	$(PYTHON) layout/tia.py

# draw it and plot it into doc/tia_layout.png
layout-plot: setup
	$(PYTHON) layout/tia.py --png

# Transistor lane at typical, then its eye plot. signoff sim exits non-zero on a missed row as on
# a failed run, so each lane target is decided by the bench's record, written only at the end of a
# whole run.
lane: setup layout
	rm -f build/signoff/sumlux.sim.lane/spec/lane/typical/long_lane.txt
	signoff sim signoff/sumlux.toml lane --corner typical || echo "lane: signoff sim exited non-zero"
	cat build/signoff/sumlux.sim.lane/spec/lane/typical/long_lane.txt
	$(PYTHON) model/plot_eye.py build/signoff/sumlux.sim.lane/spec/lane/typical/lane.npz doc/lane_eye.png

# transistor lane at ss, 1.14 V, 0 C, where the TIA output sits lowest
lane-cold: setup layout
	rm -f build/signoff/sumlux.sim.lane/spec/lane/slow_temp_0.0/long_lane.txt
	signoff sim signoff/sumlux.toml lane --corner slow --at temp=0 || echo "lane-cold: signoff sim exited non-zero"
	cat build/signoff/sumlux.sim.lane/spec/lane/slow_temp_0.0/long_lane.txt

# Short-fibre lane at 400 uA pp at slow, then its eye plot
lane-short: setup layout
	rm -f build/signoff/sumlux.sim.lane/spec/lane/slow/short_lane.txt
	SUMLUX_LANE=short signoff sim signoff/sumlux.toml lane --corner slow || echo "lane-short: signoff sim exited non-zero"
	cat build/signoff/sumlux.sim.lane/spec/lane/slow/short_lane.txt
	$(PYTHON) model/plot_eye.py build/signoff/sumlux.sim.lane/spec/lane/slow/lane.npz doc/lane_eye_short.png

# Long-fibre lane at 50 uA pp at slow, the least light that the gain plan serves
lane-small: setup layout
	rm -f build/signoff/sumlux.sim.lane/spec/lane/slow/long_lane.txt
	SUMLUX_PP=50 signoff sim signoff/sumlux.toml lane --corner slow || echo "lane-small: signoff sim exited non-zero"
	cat build/signoff/sumlux.sim.lane/spec/lane/slow/long_lane.txt

# lane at slow with the bench clock phase 100 ps either way of the chosen one, then its plot
phase-sweep: setup layout
	rm -f build/signoff/sumlux.sim.lane/spec/lane/slow/phase_sweep.csv
	SUMLUX_LANE=phase signoff sim signoff/sumlux.toml lane --corner slow || echo "phase-sweep: signoff sim exited non-zero"
	$(PYTHON) model/plot_phase.py build/signoff/sumlux.sim.lane/spec/lane/slow/phase_sweep.csv doc/phase_sweep.png

# model bench at each corner, then the bit-level parameters that the logic bench reads
params: setup layout
	for corner in typical slow fast; do \
		signoff sim signoff/sumlux.toml model --corner $$corner && \
		$(PYTHON) model/params.py --corner $$corner || exit 1; \
	done

# logic bench and reset test on the committed parameters
logic: setup
	$(PYTHON) tb/run_logic.py

# logic through the stock OpenROAD flow into build/flow, timed at slow and fast
flow: setup
	$(PYTHON) flow/run_flow.py

# train both fibres at typical with a trace and plot it into doc/training_trace.png
training-plot: setup
	$(PYTHON) tb/plot_training.py doc/training_trace.png

# margin scan of the statistical-eye model on the committed parameters
margin-plot: setup
	$(PYTHON) model/plot_margin.py

test: setup
	$(PYTHON) -m pytest

signoff: setup layout
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/tia.toml
	signoff run signoff/sumlux.toml

clean:
	rm -rf build
