# filterless_hitpixel build

IVERILOG ?= iverilog
VVP ?= vvp
BUILD := build
VENV := $(BUILD)/venv
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all rtl tb test channel signoff clean

all: rtl

# Trim logic for Icarus and d_cosim
rtl: $(BUILD)/trim_search.vvp

$(BUILD)/trim_search.vvp: rtl/trim_search.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $<

$(BUILD)/trim_search_tb.vvp: tb/trim_search_tb.sv rtl/trim_search.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s trim_search_tb -o $@ $^

tb: $(BUILD)/trim_search_tb.vvp
	$(VVP) -n $<

# Python packages of the model and measurements
$(VENV)/ready: requirements.txt | $(BUILD)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

test: $(VENV)/ready tb
	python3 -m pytest -q tests

# Whole channel at the typical corner
channel: $(VENV)/ready rtl
	signoff sim signoff/hitpixel.toml channel --corner typical

signoff: $(VENV)/ready rtl
	signoff run signoff/hitpixel.toml

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
