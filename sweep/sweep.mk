.PHONY: sweep plots mismatch sine

# the model bench at every corner, two at once, then the model on ramps and sines
sweep: netlists layout
	$(PYTHON) sweep/run.py --jobs 2 --output sweep/results.md

# the model with the bit weights of every mismatch sample of the array at tt
mismatch: netlists layout
	$(PYTHON) sweep/mismatch.py --jobs 2 --output sweep/mismatch.md

plots:
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/img/plots.py build/sweep doc/img

# a longer sine on transistors at every corner, eight decks at once, and its spectrum beside the model's
sine: netlists layout
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) sweep/sine.py --conversions 256 --decks 8 --output sweep/sine.md --plot doc/img/sine_transistors.png
