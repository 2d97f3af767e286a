# ============================================================================
# Makefile  KLARO build, tests and sign-off
# ============================================================================
PYTHON   ?= python3
IVERILOG ?= iverilog
# The core's layout script needs KLayout's Python module (for the kit's PCells) and gdstk.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CONFIG   := signoff/klaro.toml
CORE     := signoff/klaro_core.toml

RTL      := rtl/klaro_ctrl.sv rtl/klaro_ctrl_cosim.sv
COSIM    := build/rtl/klaro_ctrl_cosim.vvp

.PHONY: all setup build rtl tables layout extract plot datasheet flow test sweep signoff crossings reltol clean

all: build

# ----------------------------------------------------------------------------
# Set-up and build
# ----------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	$(KLAYOUT_PYTHON) -m pip install --quiet --disable-pip-version-check -r layout/requirements.txt

build: rtl tables extract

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

# Drawn blocks and their folded extractions
BLOCKS := klaro_core klaro_ref klaro_amp klaro_restore

layout:
	for block in $(BLOCKS); do $(KLAYOUT_PYTHON) layout/$$block.py || exit 1; done

extract: layout
	for block in $(BLOCKS); do \
	    signoff extract signoff/$$block.toml $$block -D folded= --to build/magic && \
	    $(PYTHON) layout/fold_extracted.py ip/$$block.spice build/magic/$$block.spice \
	        build/extracted/$${block}_folded.spice --cell $$block || exit 1; \
	done

plot: layout
	$(KLAYOUT_PYTHON) layout/plot_layout.py

# Datasheet plots from the last whole sign-off run
datasheet:
	$(PYTHON) doc/plot_datasheet.py build/signoff/klaro

# Controller through the stock OpenROAD flow, into build/flow
flow:
	$(PYTHON) tb/flow.py

# ----------------------------------------------------------------------------
# Tests and runs
# ----------------------------------------------------------------------------
test: setup build
	$(PYTHON) -m pytest -q tests

sweep: setup build
	signoff sim $(CONFIG) conv --corner tt

signoff: setup build
	signoff run $(CORE)
	signoff run $(CONFIG)

# Corner crossings beyond the locked corners, run once before corners close
crossings: setup build
	$(PYTHON) tb/crossings.py

# Conversions at four tolerances, to choose the configurations' reltol
reltol: setup build
	$(PYTHON) tb/reltol_study.py

clean:
	rm -rf build
