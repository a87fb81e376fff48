# long runs outside CI, recorded in doc/runs.md

.PHONY: mismatch200 im3-slope

# 200 fixed seeds of the mismatch bench at typical, on the schematic as the rows hold it
mismatch200: $(SIGNOFF_BUILD)
	$(SIGNOFF) sim signoff/biquad.toml mismatch --corner typical --samples 200 --schematic -j 4 --out build/runs/mismatch200

# IM3 at the specified level and 6 dB below, at typical and slow_hot
im3-slope: $(SIGNOFF_BUILD)
	$(SIGNOFF) sim signoff/biquad.toml im3 --corner typical,slow_hot --at amp=25m,12.5m -j 4 --out build/runs/im3-slope
