# Netlists of the leaf cells: cells/NAME.sch -> build/cells/NAME.spice, with
# xschem in batch mode. Each netlist holds only the cell's .subckt (no models,
# no .end, no top-level instances). Included by the top Makefile.

NETLIST_CELLS := gm_large gm_small gm_input cmfb cap_trim buffer bias
CELL_NETLISTS := $(NETLIST_CELLS:%=build/cells/%.spice)

XSCHEM   ?= xschem
XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# xschem 3.4.7 keeps only the last --tcl option it is given, so both settings
# go into one: top_is_subckt writes the sheet as a .subckt, undo_type memory
# keeps many runs started in the same second from clashing on disk.
XSCHEM_NETLIST = $(XSCHEM) -n -s -q -x --rcfile $(XSCHEMRC) \
  --tcl 'set top_is_subckt 1; set undo_type memory'

netlists: $(CELL_NETLISTS)

# Where a cell has a symbol next to its sheet, xschem takes the cell's port
# order from it, and for cap_trim its .subckt parameters as well. xschem
# 3.4.7 writes no template parameters on a top-level .subckt line, but it does
# copy the symbol format's tokens before @symname, so that format carries e.g.
# @nfix=10 (an instance line drops the unknown token; extra="nfix" keeps a
# hierarchical expansion from writing the template's nfix a second time).
$(patsubst cells/%.sym,build/cells/%.spice,$(wildcard $(NETLIST_CELLS:%=cells/%.sym))): \
  build/cells/%.spice: cells/%.sym

# xschem writes into a private directory; the result replaces $@ only if
# xschem exited 0 and wrote exactly one .subckt $* ... .ends and nothing else
# but comments, with no missing symbol (xschem still exits 0 for one: it
# leaves an "IS MISSING" comment, or an X line without nodes where the
# instance carries its own format). xschem needs $(HOME)/.xschem to exist
# (an empty HOME in CI). On failure the previous $@ is left as it was.
$(CELL_NETLISTS): build/cells/%.spice: cells/%.sch mk/netlist.mk
	@test -f $(XSCHEMRC) || { echo "no xschemrc at $(XSCHEMRC) (PDK_ROOT?)" >&2; exit 1; }
	@mkdir -p $(@D) $(HOME)/.xschem
	@echo "xschem: $< -> $@"
	@tmp=$$(mktemp -d $(@D)/.$*.XXXXXX) && trap 'rm -rf "$$tmp"' EXIT && \
	if ! $(XSCHEM_NETLIST) -o "$$tmp" $< >"$$tmp/log" 2>&1; then \
	  cat "$$tmp/log" >&2; echo "xschem failed on $<" >&2; exit 1; \
	fi; \
	if ! awk -v c='$*' ' \
	    /IS MISSING/ { bad = 1 } \
	    /^\*/ || /^[ \t]*$$/ { next } \
	    tolower($$1) ~ /^x/ { p = 0; for (i = 2; i <= NF; i++) if ($$i !~ /=/) p++; if (p < 3) bad = 1 } \
	    tolower($$1) == ".subckt" { n++; if ($$2 != c || open) bad = 1; open = 1; next } \
	    tolower($$1) == ".ends" { e++; if (!open) bad = 1; open = 0; next } \
	    !open { bad = 1 } \
	    END { exit !(n == 1 && e == 1 && !open && !bad) }' "$$tmp/$*.spice" 2>/dev/null; then \
	  cat "$$tmp/log" >&2; echo "xschem wrote no clean .subckt $* for $<" >&2; exit 1; \
	fi; \
	mv -f "$$tmp/$*.spice" $@
