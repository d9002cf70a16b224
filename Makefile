# OFCC front end

VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk

CONFIG := signoff/tia.toml
BENCH ?= ac
CORNER ?= tt
JOBS ?= $(shell nproc)

.PHONY: all setup drive test bench signoff check offset200 clean

all: drive

# Set up the Python environment
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# Write the PRBS7 drive of the function bench
drive: bench/prbs7.spice

bench/prbs7.spice: bench/prbs7.py
	cd bench && python3 prbs7.py

# Run the measurement tests
test: setup
	$(PYTHON) -m pytest -q tests

# Run one bench at one corner
bench: setup drive
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j 1

# Run the whole sign-off
signoff: setup drive
	signoff run $(CONFIG) -j $(JOBS)

# Run the tests, then the sign-off
check: test signoff

# Run 200 offset samples at slow_cold, recorded in doc/offset200.md
offset200: setup drive
	signoff sim $(CONFIG) offset --corner slow_cold --samples 200 -j $(JOBS) --out build/offset200 | tee build/offset200.log

clean:
	rm -rf build
