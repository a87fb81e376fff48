# savanna-biquad build

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists test check ac clean

all: netlists layout core-schematic

# everything that a sign-off configuration names: cell netlists, the core's layout and its
# LVS schematic
SIGNOFF_BUILD := netlists layout core-schematic

include $(wildcard mk/*.mk)

# main job: AC response at typical
ac: $(SIGNOFF_BUILD)
	$(SIGNOFF) sim signoff/biquad.toml ac --corner typical

# own tests, then sign-off on every configuration
test: $(SIGNOFF_BUILD)
	$(PYTHON) -m pytest -q tests
	@for c in $(CONFIGS); do echo "== $(SIGNOFF) run $$c"; $(SIGNOFF) run $$c || exit 1; done
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
