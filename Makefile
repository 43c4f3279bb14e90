# Hunvelt: build, whole-circuit run at typical, tests and sign-off

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl sim test unit signoff drift-mismatch lock clean

all: rtl

rtl: build/rtl/hv_sar.vvp

build/rtl/hv_sar.vvp: rtl/hv_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# whole circuit at typical: the calibration, then the 2 C step from pins
sim: rtl
	signoff sim signoff/hunvelt.toml calib --corner tt --samples 0
	signoff sim signoff/hunvelt.toml func --corner tt

# held-code drift on 16 mismatch samples, each printing its cal_code (also a row of signoff run)
drift-mismatch: rtl
	signoff sim signoff/hunvelt.toml drift --corner tt -j 4

unit: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@status=0; for config in $(SIGNED); do \
		signoff run $$config || status=1; \
	done; exit $$status

test: unit signoff

lock:
	signoff lock

clean:
	rm -rf build
