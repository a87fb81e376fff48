# runs at the crossings of the ranges, outside CI

.PHONY: headroom crossings im3-mismatch

CROSSINGS_CONFIG := runs/crossings.toml
CROSSINGS_SCRIPT := $(PYTHON) runs/crossings.py
CROSSINGS_JOBS ?= 6
CROSSINGS_LIMIT_CORNERS := typical,slow_cold,slow_hot,fast_cold,fast_hot
CROSSINGS_CORNERS := ss_bcs_cold,ff_wcs_hot,ff_low_hot,ss_high_cold,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot
IM3_MISMATCH_SAMPLES ?= 30

# operating point at rest, every corner of the limits and every crossing
headroom: $(SIGNOFF_BUILD)
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) headroom --corner $(CROSSINGS_LIMIT_CORNERS),$(CROSSINGS_CORNERS) \
	  --schematic -j 2 --out build/runs/headroom
	$(CROSSINGS_SCRIPT) headroom build/runs/headroom --corners $(CROSSINGS_LIMIT_CORNERS),$(CROSSINGS_CORNERS) \
	  --table build/runs/headroom/table.md

# ac and im3 at every crossing on the extracted core, headroom on the schematic
# (it reads device parameters by name), one row a corner
crossings: $(SIGNOFF_BUILD)
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) crossing_ac crossing_im3 --corner $(CROSSINGS_CORNERS) \
	  -j $(CROSSINGS_JOBS) --out build/runs/crossings
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) headroom --corner $(CROSSINGS_CORNERS) \
	  --schematic -j $(CROSSINGS_JOBS) --out build/runs/crossings-headroom
	$(CROSSINGS_SCRIPT) crossings build/runs/crossings --corners $(CROSSINGS_CORNERS) \
	  --headroom-out build/runs/crossings-headroom --table build/runs/crossings/table.md

# im3 over fixed mismatch seeds at fast_hot, on the schematic: a two-tone run of the
# extracted core takes about ten minutes, too long for 30 seeds
im3-mismatch: $(SIGNOFF_BUILD)
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) crossing_im3 --corner fast_hot --samples $(IM3_MISMATCH_SAMPLES) \
	  --schematic -j $(CROSSINGS_JOBS) --out build/runs/im3-mismatch
	$(CROSSINGS_SCRIPT) stats build/runs/im3-mismatch --bench crossing_im3 --corner fast_hot \
	  --figure im3_dbc --samples $(IM3_MISMATCH_SAMPLES) --worst max
