.PHONY: sweep plots mismatch

# the model bench at every corner, two at once, then the model on ramps and sines
sweep: netlists layout
	$(PYTHON) sweep/run.py --jobs 2 --output sweep/results.md

# the model with the bit weights of every mismatch sample of the array at tt
mismatch: netlists layout
	$(PYTHON) sweep/mismatch.py --jobs 2 --output sweep/mismatch.md

plots:
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/img/plots.py build/sweep doc/img
