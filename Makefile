# SAHMAC build and checks
COSIM  = build/cosim/sahmac_cosim.so
RTL    = rtl/sahmac_cosim.v rtl/sahmac_sequencer.sv
VENV   = build/venv
PYTHON = $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all cosim venv lint test sequencer-bench mac mac-buffered convergence signoff clean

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

# the sequencer alone on Icarus Verilog, around behavioural stand-ins of the blocks
sequencer-bench:
	sh tests/logic/run_sequencer_bench.sh

# one MAC of 8 ns by code 4 at tt, on the schematic
mac: cosim venv
	signoff sim signoff/sahmac.toml mac_one --corner tt --at multiplicand_ns=8 --at code=4 \
		--at wait_ns=5 --at vdd=1.8 --samples 0

# the same MAC from kit buf_2 drivers with 100 ps edges, t2 20 ns after t1
mac-buffered: cosim venv
	signoff sim signoff/sahmac.toml mac_one --corner tt --at multiplicand_ns=8 --at code=4 \
		--at wait_ns=20 --at vdd=1.8 --at buffered_host=1 --samples 0

# solver study of that MAC, one run a setting (doc/convergence.rst)
MAC_RUN = build/signoff/sahmac.sim.mac_one/spec/mac_one/tt_code_4.0_multiplicand_ns_8.0_vdd_1.8_wait_ns_5.0
# The study needs the run's folder, not its verdict, so a missed row does not stop it.
convergence: cosim venv
	-signoff sim signoff/sahmac.toml mac_one --corner tt --at multiplicand_ns=8 --at code=4 \
		--at wait_ns=5 --at vdd=1.8 --samples 0
	$(PYTHON) -m sahmac.convergence $(MAC_RUN) build/convergence \
		reltol=1e-3,tmax_ns=5 reltol=2e-4,tmax_ns=5,xtrtol=2 reltol=2e-4,tmax_ns=5 \
		reltol=1e-4,tmax_ns=5,xtrtol=2 reltol=1e-4,tmax_ns=5 reltol=1e-4,tmax_ns=2.5 \
		reltol=5e-5,tmax_ns=2.5 reltol=2.5e-5,tmax_ns=1.25

signoff: cosim venv
	signoff run signoff/sahmac.toml

clean:
	rm -rf build
