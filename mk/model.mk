# SystemVerilog model of the filter under Icarus, in build/model

IVERILOG ?= iverilog
VVP ?= vvp
MODEL_BUILD := build/model

.PHONY: model-test

$(MODEL_BUILD)/tb_biquad.vvp: model/biquad.sv model/tb_biquad.sv
	mkdir -p $(MODEL_BUILD)
	$(IVERILOG) -g2012 -s tb_biquad -o $@ $^

# tone sweep for the characterisation scripts, run as
# vvp -n build/model/sweep.vvp +params=FILE +code=N +points=N +fstart_hz=F +fstop_hz=F
# with +amp_v=V optional. The step is set at compile time (-Psweep.STEP_NS=NS).
$(MODEL_BUILD)/sweep.vvp: model/biquad.sv model/sweep.sv
	mkdir -p $(MODEL_BUILD)
	$(IVERILOG) -g2012 -s sweep -o $@ $^

# the run must exit 0 and print the testbench's PASS summary
model-test: $(MODEL_BUILD)/tb_biquad.vvp
	$(VVP) -n $< > $(MODEL_BUILD)/tb_biquad.log 2>&1; status=$$?; cat $(MODEL_BUILD)/tb_biquad.log; exit $$status
	grep -q '^PASS all [0-9]* checks' $(MODEL_BUILD)/tb_biquad.log
