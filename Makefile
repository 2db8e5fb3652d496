IVERILOG ?= iverilog
PYTHON ?= python3
CONFIG = signoff/bpsdm.toml
TYPICAL = tt_1p20V_27C

RTL = rtl/notch_cal.sv
COSIM = rtl/notch_cal_cosim.sv

.PHONY: all rtl test pytest signoff pending modulator ringing settling loops corners logic flow clean

all: rtl

rtl: build/notch_cal.vvp

build/notch_cal.vvp: $(COSIM) $(RTL)
	mkdir -p build
	$(IVERILOG) -g2012 -Wall -s notch_cal_cosim -o $@ $(COSIM) $(RTL)

# the whole check: measurement tests, then every row of the specification, the logic bench's among them
test: all pytest
	signoff run $(CONFIG); status=$$?; echo "signoff/pending:"; cat signoff/pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q

signoff: all
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# one bench at the typical corner, while designing; the whole-circuit runs take about an hour
modulator ringing settling loops: all
	signoff sim $(CONFIG) $@ --corner $(TYPICAL)

# the whole-circuit benches at every corner, longer than CI allows
corners: all
	signoff sim $(CONFIG) modulator ringing

# the calibration logic in Icarus with cocotb, around the ringing and comparator model
logic:
	$(PYTHON) benches/logic/run.py

# the stock OpenROAD flow on notch_cal, with slow and fast timing (build/flow)
flow:
	$(PYTHON) flow/run.py

clean:
	rm -rf build
