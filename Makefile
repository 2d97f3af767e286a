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

build: rtl

rtl: $(COSIM)

$(COSIM): $(RTL)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ -s klaro_ctrl_cosim $(RTL)

tables:
	$(PYTHON) tables/gmid.py

# ----------------------------------------------------------------------------
# Tests and runs
# ----------------------------------------------------------------------------
test: setup build
	$(PYTHON) -m pytest -q tests

sweep: setup build
	signoff sim $(CONFIG) conv --corner tt

signoff: setup build
	signoff run $(CONFIG)

clean:
	rm -rf build
