# Decks run outside CI through signoff sim at some corners, in build/extra/corners/NAME

EXTRA_CORNERS := sh benches/extra/run.sh --corners

.PHONY: phase loop_phase cascade trimstep cmstep-range noise-parts trimsweep

# gm_large integrator phase and Gm at the corners of the F0 extremes
phase: $(SIGNOFF_BUILD)
	$(EXTRA_CORNERS) typical,slow_hot,fast_cold phase phase_error_deg \
	  phase_error_nofeed_deg gm_us gm_phase_deg gm_phase_nofeed_deg \
	  gm_phase_nocdg_deg cgd_ff cdg_ff output_loss_us output_cap_pf rs_ohm \
	  source_cap_ff lead_predicted_deg source_ground_ff \
	  lead_ground_predicted_deg lead_ground_simulated_deg lead_model_deg

# the filter's excess phase at code 7 against the single cells
loop_phase: $(SIGNOFF_BUILD)
	$(EXTRA_CORNERS) typical,slow_hot,fast_cold loop_phase f0_mhz q gm_us \
	  gm3_us loss_bp_us loss_lp_us cap_bp_pf cap_lp_pf q0 phi_deg q0_weighted \
	  phi_weighted_deg gm1_phase_deg gm2_phase_deg phi_in_place_deg \
	  phi_bench_deg phi_bench_nofeed_deg

# two filters in series at the corner's trim code
cascade: $(SIGNOFF_BUILD)
	$(EXTRA_CORNERS) typical,slow_cold,fast_hot cascade code gain_ref_db gain1_db \
	  gain2_db tail1_ua_p tail1_ua_n tail2_ua_p tail2_ua_n bp1_cm_v lp1_cm_v \
	  bp2_cm_v lp2_cm_v gate2_cm_v mid_cm_v out_cm_v vcm1_v vcm2_v

# trim code from the corner's code to the next and back
trimstep: $(SIGNOFF_BUILD)
	$(EXTRA_CORNERS) typical,slow_cold,fast_hot trimstep code_from code_to \
	  bp_peak1_mv lp_peak1_mv bp_settle1_us lp_settle1_us out_step1_mv \
	  bp_peak2_mv lp_peak2_mv bp_settle2_us lp_settle2_us out_step2_mv

# a 20 MHz tone on an input common mode from 1.1 V to 0.1 V and back
cmstep-range: $(SIGNOFF_BUILD)
	$(EXTRA_CORNERS) slow_cold,fast_hot cmstep_range code tone0_mv settle1_us \
	  tone1_mv bp_peak1_mv gate_peak1_mv settle2_us tone2_mv bp_peak2_mv \
	  gate_peak2_mv settle_us

# each cell's and device's part of the output noise at F0, typical, schematic
# (device names are kept only in the schematic)
noise-parts: $(SIGNOFF_BUILD)
	$(SIGNOFF) sim benches/extra/corners.toml noise_parts --corner typical --schematic --out build/extra/noise_parts
	$(PYTHON) benches/extra/noise_parts.py build/extra/noise_parts/spec/noise_parts/typical/noise_parts.txt \
	  > build/extra/noise_parts/table.md
	cat build/extra/noise_parts/table.md

# F0 at all 16 codes, at typical and the corners of the F0 extremes
trimsweep: $(SIGNOFF_BUILD)
	$(EXTRA_CORNERS) typical,slow_hot,fast_cold trimsweep worst_step_pct \
	  $(foreach c,0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15,f0_code$(c)_mhz)
