# ---------------------------------------------------------------------------
# Makefile    build, test and sign-off targets of wetherm
# ---------------------------------------------------------------------------

PYTHON ?= python3

.PHONY: all packages tables sizing fit cases rtl layout picture test signoff conversion crossings warmup datasheet clean

all: tables rtl layout

# gm/ID tables at the corners the sizing scripts read
tables:
	$(PYTHON) sizing/gmid.py --process tt --temp 25
	$(PYTHON) sizing/gmid.py --process ss --temp 125

# every sizing script against its netlist, failing if any check fails
sizing: tables
	@status=0; for script in sizing/size_*.py; do \
		echo "== $$script"; $(PYTHON) $$script || status=1; \
	done; exit $$status

# decoder polynomial from the front end's block runs at tt, swept 30 C past
# -40 and 125 C, committed as wetherm/coefficients.py
fit: packages layout
	rm -rf build/fit
	signoff sim signoff/wetherm.toml model --corner tt --samples 0 -j 1 --at fit_margin=30 --out build/fit
	$(PYTHON) scripts/fit_decoder.py build/fit/spec/model/tt_fit_margin_30.0 --run "$(RUN)"

# decoder test streams, committed under tests/cases
cases:
	$(PYTHON) tests/cases/make_cases.py

# controller, compiled for d_cosim
rtl:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/wetherm_ctrl_cosim.vvp rtl/wetherm_ctrl_cosim.sv rtl/wetherm_ctrl.sv

# front end, drawn by its script; no GDS is committed
layout:
	mkdir -p build/layout
	$(PYTHON) layout/wetherm_frontend.py build/layout/wetherm_frontend.gds

# picture of the drawn front end, committed as doc/wetherm_frontend.png
picture: layout
	$$PYTHON_EXE scripts/plot_frontend.py

test: packages rtl layout
	$(PYTHON) -m pytest -q tests
	signoff run signoff/wetherm_frontend.toml
	signoff run signoff/wetherm.toml

signoff: packages layout
	signoff run signoff/wetherm_frontend.toml
	signoff run signoff/wetherm.toml

# Python packages that the scripts and tests import
packages:
	$(PYTHON) -m pip install --quiet numpy scipy pytest gdstk

# one 128-clock conversion of the whole circuit at tt, 1.8 V and 25 C, with
# the model beside it
conversion: packages layout
	signoff sim signoff/wetherm.toml circuit --corner tt --at temp=25 --at vdd=1.8 -j 1 --out build/conversion
	$(PYTHON) scripts/conversion.py --expect 25 build/conversion/spec/circuit/*

# each block's shortest bench at the crossings, tabled in doc/crossings.rst;
# RUN names the run in the table
RUN ?= commit $(shell git rev-parse --short HEAD)
crossings: packages rtl
	$(PYTHON) scripts/crossings.py "$(RUN)" --jobs 4

# first conversion after a 10 ms supply ramp against the settled second one,
# at tt, 1.8 V and 25 C (about 20 minutes)
warmup: packages rtl
	signoff sim signoff/wetherm.toml warmup --corner tt --at temp=25 -j 1 --out build/warmup
	$(PYTHON) scripts/warmup_check.py build/warmup/spec/warmup/*/command.log

# controller benches in Icarus, in build/logic
.PHONY: logic flow
logic:
	$(PYTHON) benches/logic.py

# controller through the OpenROAD flow, in build/flow (a few minutes)
flow:
	$(PYTHON) benches/flow.py

# datasheet curves and row table from the sign-off runs in build/signoff;
# RUN names the run on the plots and in the table
datasheet:
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) scripts/plot_datasheet.py "$(RUN)" build/signoff/wetherm
	$(PYTHON) scripts/datasheet_table.py "$(RUN)" build/signoff/wetherm/report.json build/signoff/wetherm_frontend/report.json

clean:
	rm -rf build
