# SAHMAC build and checks
COSIM  = build/cosim/sahmac_cosim.so
RTL    = rtl/sahmac_cosim.v rtl/sahmac_sequencer.sv
VENV   = build/venv
PYTHON = $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all cosim venv lint test mac signoff clean

all: cosim

cosim: $(COSIM)

# vlnggen names the library after the first .v file and builds in the current folder
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1 || (tail -20 vlnggen.log; false)
	test -f $@

venv: $(VENV)/ready

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q numpy scipy pytest matplotlib
	touch $@

lint:
	verilator --lint-only -Wall $(RTL) --top-module sahmac_cosim

# measurement code against pulses of known width
test: venv
	$(PYTHON) -m pytest -q tests

# one MAC of 8 ns by code 4 at tt, on the schematic
mac: cosim venv
	signoff sim signoff/sahmac.toml mac_one --corner tt --at multiplicand_ns=8 --at code=4 \
		--at wait_ns=5 --at vdd=1.8 --samples 0

signoff: cosim venv
	signoff run signoff/sahmac.toml

clean:
	rm -rf build
