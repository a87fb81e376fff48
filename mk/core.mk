# LVS schematic of biquad_core for its own configuration: the hand-written level and
# every cell netlist it uses, in one file

CORE_CELLS := gm_large gm_small cmfb cap_trim
CORE_SCHEMATIC := build/core/biquad_core.spice

.PHONY: core-schematic

core-schematic: $(CORE_SCHEMATIC)

$(CORE_SCHEMATIC): $(CORE_CELLS:%=build/cells/%.spice) spice/biquad_core.spice mk/core.mk
	@mkdir -p $(@D)
	{ echo "* biquad_core with its cells, made by make from build/cells and spice/biquad_core.spice"; \
	  for f in $(filter %.spice,$^); do echo; cat $$f; done; } > $@
