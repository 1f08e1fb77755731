# filterless_hitpixel build

IVERILOG ?= iverilog
VVP ?= vvp
MAGIC ?= magic
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
BUILD := build
VENV := $(BUILD)/venv
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all rtl tb logic test channel layout picture flow signoff crossings model-parameters model-records trim-range plots clean

all: rtl layout

# Trim logic for Icarus and d_cosim
rtl: $(BUILD)/trim_search.vvp

$(BUILD)/trim_search.vvp: rtl/trim_search.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $<

$(BUILD)/trim_search_tb.vvp: tb/trim_search_tb.sv rtl/trim_search.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s trim_search_tb -o $@ $^

tb: $(BUILD)/trim_search_tb.vvp
	$(VVP) -n $<

# Trim logic benches around the model, and its reset test
logic: $(BUILD)/trim_logic_tb.vvp $(BUILD)/trim_reset_tb.vvp

$(BUILD)/trim_logic_tb.vvp: tb/trim_logic_tb.sv rtl/trim_search.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s trim_logic_tb -o $@ $^

$(BUILD)/trim_reset_tb.vvp: tb/trim_reset_tb.sv rtl/trim_search.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s trim_reset_tb -o $@ $^

# Pixel core drawn in Magic from the kit's generators
layout: $(BUILD)/layout/pixel_core.gds

$(BUILD)/layout/pixel_core.gds: layout/pixel_core.tcl layout/extblock.py layout/nofill.py
	rm -rf $(BUILD)/layout
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		layout/pixel_core.tcl </dev/null
	test -s $@
	$(KLAYOUT) -b -r layout/extblock.py -rd gds=$@ || (rm -f $@; false)
	$(KLAYOUT) -b -r layout/nofill.py -rd gds=$@ || (rm -f $@; false)

# Picture of the drawn core for the documents, by KLayout's Python module
picture: doc/pixel_core.png

doc/pixel_core.png: $(BUILD)/layout/pixel_core.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

# Python packages of the model and measurements
$(VENV)/ready: requirements.txt | $(BUILD)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

test: $(VENV)/ready tb logic
	python3 -m pytest -q tests

# Whole channel at the typical corner
channel: $(VENV)/ready rtl layout
	signoff sim signoff/hitpixel.toml channel --corner typical

# Trim logic through the stock OpenROAD flow, timed at slow and fast corners
flow: $(VENV)/ready
	python3 -m flow.run

signoff: $(VENV)/ready rtl layout
	signoff run signoff/pixel_core.toml
	signoff run signoff/hitpixel.toml

# Model parameters from the model bench at every corner, committed as generated files
# The bench's row model_parameters misses here whenever the committed files are stale, so a missed
# row does not stop the copy; a corner whose bench failed leaves no parameters.json, and cp fails.
model-parameters: $(VENV)/ready rtl layout
	signoff sim signoff/hitpixel.toml model -j 5 --out $(BUILD)/model_parameters || \
		echo "model-parameters: a row of the model bench missed; CI judges the rows"
	for corner in typical slow_cold slow_hot fast_cold fast_hot; do \
		cp $(BUILD)/model_parameters/spec/model/$$corner/parameters.json model/parameters/$$corner.json || exit 1; \
	done

# Ends of the trim range on transistors at every corner and leakage, outside CI
trim-range: $(VENV)/ready rtl layout
	signoff sim signoff/hitpixel.toml trim_range -j 8 --samples 0 --out $(BUILD)/trim_range \
		--corner typical,slow_cold,slow_hot,fast_cold,fast_hot --at ileak=0,1.2e-9

# Records of the model too long for CI
model-records: $(VENV)/ready
	python3 -m model.records

# Plots of the datasheet: the model's from the committed parameters, the rest from simulation
plots: $(VENV)/ready rtl layout picture
	python3 -m model.plots
	signoff sim signoff/hitpixel.toml noise --corner typical --at ileak=1.2e-9 --out $(BUILD)/plots/noise
	signoff sim signoff/hitpixel.toml sweep -j 5 --corner typical,slow_cold,slow_hot,fast_cold,fast_hot --out $(BUILD)/plots/sweep
	python3 -m benches.plots $(BUILD)/plots doc

# Each block's shortest bench at the crossings of the ranges, outside CI
crossings: $(VENV)/ready rtl layout
	crossings/run

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
