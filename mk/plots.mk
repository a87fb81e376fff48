# Datasheet plots in doc/, drawn from the sign-off folder of biquad

.PHONY: plots

plots: layout-png
	$(PYTHON) doc/plots.py build/signoff/biquad
