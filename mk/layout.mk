# Layout of biquad_core: Magic draws it in batch from layout/biquad_core.tcl,
# then gds_marks.py adds the resistor marker layers that Magic leaves out.
# doc/core_layout.png is drawn from the GDS by layout/core_png.py, and
# core-report prints the wiring figures of a fresh extraction.

MAGIC    ?= magic
MAGICRC  ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CORE_GDS := build/layout/biquad_core.gds

.PHONY: layout layout-png core-report

layout: $(CORE_GDS)

$(CORE_GDS): layout/biquad_core.tcl layout/gds_marks.py spice/biquad_core.spice mk/layout.mk
	@test -f $(MAGICRC) || { echo "no magicrc at $(MAGICRC) (PDK_ROOT?)" >&2; exit 1; }
	@mkdir -p $(@D)
	@rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/biquad_core.tcl > build/layout/magic.log 2>&1 || \
	  { cat build/layout/magic.log >&2; exit 1; }
	@test -s $@ || { cat build/layout/magic.log >&2; echo "magic wrote no $@" >&2; exit 1; }
	$(KLAYOUT_PYTHON) layout/gds_marks.py $@

layout-png: $(CORE_GDS)
	$(KLAYOUT_PYTHON) layout/core_png.py $(CORE_GDS) doc/core_layout.png

# The old netlist is removed first, so that a failed extraction cannot leave a
# stale one for the report.
CORE_REPORT := build/core-report

core-report: $(CORE_GDS) core-schematic
	@mkdir -p $(CORE_REPORT)
	rm -f build/extracted/biquad_core.spice
	$(SIGNOFF) extract signoff/core.toml biquad_core --out $(CORE_REPORT)/extract
	$(KLAYOUT_PYTHON) layout/core_report.py build/extracted/biquad_core.spice --gds $(CORE_GDS) \
	  > $(CORE_REPORT)/report.md
	cat $(CORE_REPORT)/report.md
