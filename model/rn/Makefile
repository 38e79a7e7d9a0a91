# Self-check of the real-number models (loop open), with both simulators, at CORNER (tt).
CORNER ?= tt
OUT    ?= ../../build/rn
PARAMS ?= ../params/tt_params_$(CORNER).sv
SRC     = $(PARAMS) bias_rn.sv vco_rn.sv divchain_rn.sv dtc_rn.sv \
          pfdcp_rn.sv lpf_rn.sv saff_rn.sv pedly_rn.sv pll_analog_rn.sv tb_open_rn.sv

check: check-icarus check-verilator

check-icarus:
	mkdir -p $(OUT)
	iverilog -g2012 -o $(OUT)/tb_open_rn.vvp $(SRC)
	vvp -n $(OUT)/tb_open_rn.vvp | tee $(OUT)/icarus.log
	! grep '^ASSERT' $(OUT)/icarus.log    # the loop open at held, in-range points: no firing

check-verilator:
	mkdir -p $(OUT)
	verilator --binary --timing -Wno-fatal -Wno-TIMESCALEMOD --top-module tb_open_rn \
	  -Mdir $(OUT)/obj_$(CORNER) -o tb_open_rn $(SRC)
	$(OUT)/obj_$(CORNER)/tb_open_rn | tee $(OUT)/verilator.log
	! grep '^ASSERT' $(OUT)/verilator.log

.PHONY: check check-icarus check-verilator
