.PHONY: sweep plots

# the model bench at every corner, two at once, then the model on ramps and sines
sweep: netlists layout
	$(PYTHON) sweep/run.py --jobs 2 --output sweep/results.md

plots:
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/img/plots.py build/sweep doc/img
