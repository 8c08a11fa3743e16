# SAHMAC build and checks
PYTHON ?= python3
COSIM   = build/cosim/sahmac_cosim.so
RTL     = rtl/sahmac_cosim.v rtl/sahmac_sequencer.sv

.PHONY: all cosim lint test mac signoff clean

all: cosim

cosim: $(COSIM)

# vlnggen names the library after the first .v file and builds in the current folder
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1 || (tail -20 vlnggen.log; false)
	test -f $@

lint:
	verilator --lint-only -Wall $(RTL) --top-module sahmac_cosim

test:
	$(PYTHON) -m pytest -q tests

# one MAC at typical, 8 ns by code 4
mac: cosim
	signoff sim signoff/sahmac.toml mac_one --corner tt

signoff: cosim
	signoff run signoff/sahmac.toml

clean:
	rm -rf build
