# SystemVerilog model of the filter under Icarus, in build/model

IVERILOG ?= iverilog
VVP ?= vvp
MODEL_BUILD := build/model

.PHONY: model-test model-sweep

$(MODEL_BUILD)/tb_biquad.vvp: model/biquad.sv model/tb_biquad.sv
	mkdir -p $(MODEL_BUILD)
	$(IVERILOG) -g2012 -s tb_biquad -o $@ $^

# tone sweep for the characterisation scripts, run as
# vvp -n build/model/sweep.vvp +params=FILE +code=N +points=N +fstart_hz=F +fstop_hz=F
# with +amp_v=V optional. The step is set at compile time (-Psweep.STEP_NS=NS).
$(MODEL_BUILD)/sweep.vvp: model/biquad.sv model/sweep.sv
	mkdir -p $(MODEL_BUILD)
	$(IVERILOG) -g2012 -s sweep -o $@ $^

# two-tone run for IM3 against tone level, run as
# vvp -n build/model/twotone.vvp +params=FILE +code=N +f1_hz=F +f2_hz=F +amp_v=V
# with +amp_v the differential amplitude of each tone
$(MODEL_BUILD)/twotone.vvp: model/biquad.sv model/twotone.sv
	mkdir -p $(MODEL_BUILD)
	$(IVERILOG) -g2012 -s twotone -o $@ $^

# the run must exit 0 and print the testbench's PASS summary
model-test: $(MODEL_BUILD)/tb_biquad.vvp
	$(VVP) -n $< > $(MODEL_BUILD)/tb_biquad.log 2>&1; status=$$?; cat $(MODEL_BUILD)/tb_biquad.log; exit $$status
	grep -q '^PASS all [0-9]* checks' $(MODEL_BUILD)/tb_biquad.log

# IM3 against tone level and the response at every code, from each corner's
# model.params of a full sign-off run (about a minute and a half a corner)
model-sweep:
	$(PYTHON) runs/model_sweep.py build/signoff/biquad --out build/model-sweep
