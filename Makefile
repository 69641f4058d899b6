# hemclock build and tests

IVERILOG ?= iverilog
VVP ?= vvp
PYTHON ?= python3

BUILD := build
LOGIC := $(BUILD)/logic

RTL := rtl/mash11.sv rtl/dtc_path.sv rtl/modulus_reg.sv rtl/gear_control.sv \
       rtl/pi_filter.sv rtl/loop_logic.sv
COSIM := $(RTL) rtl/loop_cosim.sv
BEHAVIOURAL := $(COSIM) tb/divider_model.sv tb/loop_behavioural_top.sv

.PHONY: build deps logic test test-rtl test-python loop-behavioural clean

build: logic

# Icarus images for ngspice d_cosim
logic: $(LOGIC)/loop_cosim.vvp $(LOGIC)/loop_behavioural.vvp

$(LOGIC)/loop_cosim.vvp: $(COSIM) | $(LOGIC)
	$(IVERILOG) -g2012 -Wall -s loop_cosim -o $@ $(COSIM)

$(LOGIC)/loop_behavioural.vvp: $(BEHAVIOURAL) | $(LOGIC)
	$(IVERILOG) -g2012 -Wall -s loop_behavioural_top -o $@ $(BEHAVIOURAL)

$(LOGIC):
	mkdir -p $@

# Python packages the benches and tests import
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

test: test-python test-rtl

test-python: deps
	$(PYTHON) -m pytest -q tests

# Icarus benches print PASS NAME when every check holds
test-rtl: $(LOGIC)/mash11_tb.vvp $(LOGIC)/loop_logic_tb.vvp
	$(VVP) -n $(LOGIC)/mash11_tb.vvp | tee $(LOGIC)/mash11_tb.log
	grep -q '^PASS mash11_tb' $(LOGIC)/mash11_tb.log
	$(VVP) -n $(LOGIC)/loop_logic_tb.vvp | tee $(LOGIC)/loop_logic_tb.log
	grep -q '^PASS loop_logic_tb' $(LOGIC)/loop_logic_tb.log

$(LOGIC)/mash11_tb.vvp: rtl/mash11.sv tb/mash11_tb.sv | $(LOGIC)
	$(IVERILOG) -g2012 -Wall -s mash11_tb -o $@ rtl/mash11.sv tb/mash11_tb.sv

$(LOGIC)/loop_logic_tb.vvp: $(RTL) tb/loop_logic_tb.sv | $(LOGIC)
	$(IVERILOG) -g2012 -Wall -s loop_logic_tb -o $@ $(RTL) tb/loop_logic_tb.sv

# Closed loop on behavioural blocks with the logic in d_cosim
loop-behavioural: logic
	$(PYTHON) benches/logic_loop.py

clean:
	rm -rf $(LOGIC)

# Benches at one corner while designing (CORNER=tt, slow or fast)
CORNER ?= tt
BENCHES := dco dtc bbpd buffers mmd mmd_stream loop

.PHONY: $(addprefix bench-,$(BENCHES)) loop signoff

$(addprefix bench-,$(BENCHES)): bench-%: build
	signoff sim signoff/hemclock.toml $* --corner $(CORNER)

# The typical closed loop on transistors; its last line says whether it locked
loop: deps build
	signoff sim signoff/hemclock.toml loop --corner tt | tee $(BUILD)/loop_tt.txt
	@grep -o 'locked=[0-9]' $(BUILD)/loop_tt.txt | sed 's/locked=1/LOCKED at tt/; s/locked=0/NOT LOCKED at tt/'

signoff: build
	signoff run signoff/hemclock.toml
