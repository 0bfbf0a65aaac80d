PYTHON ?= python3

CROSSING_CORNERS := ss_cold ff_hot_low_vdd ss_low_rc_cold ss_low_rc_hot ff_high_rc_cold ff_high_rc_hot
CROSSING_BENCHES := bootstrap_ron bootstrap dac_driver cdac_dnl bias_startup comparator_op latch_delay comparator_noise
CROSSING_RUNS := build/crossings

.PHONY: crossings

# signoff sim empties its bench folder on every run, so each run's deck, logs
# and figures are copied out before the next corner
crossings: netlists layout
	@for bench in $(CROSSING_BENCHES); do \
		for corner in $(CROSSING_CORNERS); do \
			run=$(CROSSING_RUNS)/$$bench/$$corner; \
			rm -rf $$run; mkdir -p $$run; \
			echo "crossings: $$bench at $$corner"; \
			start=$$(date +%s); \
			signoff sim crossings/crossings.toml $$bench --corner $$corner --samples 0 > $$run/sim.log 2>&1; \
			echo $$? > $$run/status; \
			echo $$(( $$(date +%s) - start )) > $$run/seconds; \
			cat $$run/sim.log; \
			spec=build/signoff/crossings.sim.$$bench/spec; \
			cp $$spec/values.csv $$spec/table.md $$run/ || true; \
			cp -r $$spec/$$bench/$$corner $$run/deck || true; \
			ls build/signoff/crossings.sim.$$bench/netlists > $$run/netlists.txt || true; \
		done; \
	done
	$(PYTHON) crossings/collect.py crossings/crossings.toml $(CROSSING_RUNS) \
		--benches $(CROSSING_BENCHES) --corners $(CROSSING_CORNERS) --output crossings/results.md
