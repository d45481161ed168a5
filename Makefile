# Sumlux build and test targets

VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK ?= ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

.PHONY: setup tables channel lane test signoff clean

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
	$(PYTHON) model/plot_channel.py

# transistor lane at typical, then its eye plot
lane: setup
	-signoff sim signoff/sumlux.toml lane --corner typical
	$(PYTHON) model/plot_eye.py build/signoff/sumlux.sim.lane/spec/lane/typical/lane.npz doc/lane_eye.png

test: setup
	$(PYTHON) -m pytest

signoff: setup
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/sumlux.toml

clean:
	rm -rf build
