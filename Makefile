IVERILOG ?= iverilog
PYTHON ?= python3
CONFIG = signoff/bpsdm.toml
TYPICAL = tt_1p20V_27C

RTL = rtl/notch_cal.sv
COSIM = rtl/notch_cal_cosim.sv

.PHONY: all rtl test pytest signoff pending modulator ringing settling loops resonator model model-fault corners trim-sweep plots logic flow clean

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
modulator ringing settling loops resonator input dump copies comparator: all
	signoff sim $(CONFIG) $@ --corner $(TYPICAL)

# the behavioural model from its block benches at the typical corner (build/signoff/model-tt)
model: all
	signoff sim $(CONFIG) model --corner $(TYPICAL) --out build/signoff/model-tt

# the whole-circuit benches at every corner, longer than CI allows
corners: all
	signoff sim $(CONFIG) modulator ringing

# the model bench at the typical corner on a copy with the balance legs steered crossed, the circuit
# fault that the calibration_code row must catch (build/model-fault)
model-fault:
	rm -rf build/model-fault && mkdir -p build/model-fault
	git archive HEAD | tar -x -C build/model-fault
	cd build/model-fault && patch -p1 < tests/faults/balance_legs_crossed.patch && $(MAKE) all
	cd build/model-fault && signoff sim $(CONFIG) model --corner $(TYPICAL) --out build/signoff/model-fault

# resonator 1 rung at several trim codes on transistors (build/signoff/trim)
trim-sweep: all
	signoff sim $(CONFIG) resonator --corner $(TYPICAL) --at trim_code=0,8,16,18,19,20,24,31 -j 8 --out build/signoff/trim

# the datasheet's plots, from the two runs above
plots: model trim-sweep
	$(PYTHON) doc/plots.py

# the calibration logic in Icarus with cocotb, around the ringing and comparator model
logic:
	$(PYTHON) benches/logic/run.py

# the stock OpenROAD flow on notch_cal, with slow and fast timing (build/flow)
flow:
	$(PYTHON) flow/run.py

clean:
	rm -rf build
