# ============================================================================
# Makefile  KLARO build, tests and sign-off
# ============================================================================
PYTHON   ?= python3
IVERILOG ?= iverilog
CONFIG   := signoff/klaro.toml

RTL      := rtl/klaro_ctrl.sv rtl/klaro_ctrl_cosim.sv
COSIM    := build/rtl/klaro_ctrl_cosim.vvp

.PHONY: all setup build rtl tables test sweep signoff crossings clean

all: build

# ----------------------------------------------------------------------------
# Set-up and build
# ----------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

build: rtl tables

rtl: $(COSIM)

$(COSIM): $(RTL)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ -s klaro_ctrl_cosim $(RTL)

# The committed tables must be what the generator makes from the kit now.
tables:
	mkdir -p build/tables
	$(PYTHON) tables/gmid.py --out build/tables
	diff -q tables/vt_table.csv build/tables/vt_table.csv
	diff -q tables/gmid_table.csv build/tables/gmid_table.csv

# ----------------------------------------------------------------------------
# Tests and runs
# ----------------------------------------------------------------------------
test: setup build
	$(PYTHON) -m pytest -q tests

sweep: setup build
	signoff sim $(CONFIG) conv --corner tt

signoff: setup build
	signoff run $(CONFIG)

# Corner crossings beyond the locked corners, run once before corners close
crossings: setup build
	$(PYTHON) tb/crossings.py

clean:
	rm -rf build
