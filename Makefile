# kakrx receiver lane

PYTHON ?= python3
VENV := build/venv
BIN := $(VENV)/bin
export PATH := $(abspath $(BIN)):$(PATH)
export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1
export MPLCONFIGDIR := $(abspath build/matplotlib)

.PHONY: all lane check test signoff channel registers capture-stimulus plots crossed junction clean

all: check

$(BIN)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet numpy scipy scikit-rf matplotlib pytest "cocotb>=2.1,<2.2" systemrdl-compiler peakrdl-cheader
	touch $@

# The lane at typical, transistors. signoff sim exits non-zero while a row judged at tt is
# missed or not measured yet, so the summary's status says whether the lane ran.
lane: $(BIN)/.installed
	@mkdir -p build
	signoff sim signoff/kakrx.toml lane --corner tt --out build/lane | tee build/lane.txt
	@$(BIN)/python -m kakrx.summary build/lane.txt build/lane/spec/lane

test: $(BIN)/.installed
	$(BIN)/python -m pytest -q

# The shell's own accounting of its children gives the sign-off's CPU seconds for CI.
signoff: $(BIN)/.installed
	@mkdir -p build
	@bash -c 'signoff run signoff/kakrx.toml; status=$$?; times > build/signoff.times; exit $$status'

# what CI runs
check: test signoff

channel: $(BIN)/.installed
	$(BIN)/python -m kakrx.channel --write benches/channel.spice --plot doc/channel.png

# register block, C header, Python constants and register table from rtl/kakrx.rdl
registers: $(BIN)/.installed
	$(BIN)/python -m kakrx.regmap

# clock and data sources of the capture bench, written into its deck
capture-stimulus: $(BIN)/.installed
	$(BIN)/python -m kakrx.capture --stimulus benches/capture.sp

# figures from simulations: the logic's training trace on the typical plant set
# MODEL_RUN: a folder that signoff wrote with the model bench in it (spec/model/slow/parameters.json)
MODEL_RUN ?= build/signoff/kakrx
plots: $(BIN)/.installed
	$(BIN)/python -m kakrx.plot_training doc/training_trace.png
	$(BIN)/python -m kakrx.plot_model $(MODEL_RUN)/spec/model/slow/parameters.json doc/stat_eye_slow.png doc/bathtub_slow.png

# block benches at the crossed corners, outside CI; writes doc/crossed_corners.md
crossed: $(BIN)/.installed
	$(BIN)/python -m kakrx.crossed

# junction rises of every npn13G2 with self-heating on, outside CI; tables in build/junction/slow
junction: $(BIN)/.installed
	$(BIN)/python -m kakrx.junction --corner slow

clean:
	rm -rf build
