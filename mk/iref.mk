# ac, im3, headroom, the common-mode loops, the start-up and the bias generator with the
# reference current 10% either side of 10 uA, outside CI

.PHONY: iref iref-loops

IREF_CURRENTS := 9,11
IREF_CORNERS := typical,slow_cold,slow_hot,fast_cold,fast_hot
IREF_OUT := build/runs/iref
IREF_JOBS ?= 2
# --schematic here runs ac and im3 on the schematic core too
IREF_FLAGS ?=

# A failed run leaves its folder without figures; the table still prints every row
# and marks it, and its script then fails the target.
iref: iref-loops
	-$(SIGNOFF) sim $(CROSSINGS_CONFIG) crossing_ac crossing_im3 --corner $(IREF_CORNERS) \
	  --at iref_ua=$(IREF_CURRENTS) $(IREF_FLAGS) -j $(IREF_JOBS) --out $(IREF_OUT)
	-$(SIGNOFF) sim $(CROSSINGS_CONFIG) headroom --corner $(IREF_CORNERS) \
	  --at iref_ua=$(IREF_CURRENTS) --schematic -j $(IREF_JOBS) --out $(IREF_OUT)-headroom
	$(CROSSINGS_SCRIPT) iref $(IREF_OUT) --corners $(IREF_CORNERS) --currents $(IREF_CURRENTS) \
	  --headroom-out $(IREF_OUT)-headroom --table $(IREF_OUT)/table.md

# the common-mode loops, the start-up and the PTAT generator's drop
iref-loops: $(SIGNOFF_BUILD)
	-$(SIGNOFF) sim $(CROSSINGS_CONFIG) crossing_cmloop crossing_startup crossing_bias --corner $(IREF_CORNERS) \
	  --at iref_ua=$(IREF_CURRENTS) $(IREF_FLAGS) -j $(IREF_JOBS) --out $(IREF_OUT)-loops
	$(CROSSINGS_SCRIPT) iref $(IREF_OUT)-loops --corners $(IREF_CORNERS) --currents $(IREF_CURRENTS) \
	  --loops --table $(IREF_OUT)-loops/table.md

.PHONY: pd-levels

# operating point with pd high at typical and fast_hot, on the schematic (nodes by name)
pd-levels: $(SIGNOFF_BUILD)
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) pd_levels --corner typical,fast_hot --schematic -j 2 \
	  --out build/runs/pd_levels
