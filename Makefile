PYTHON ?= python3
CORNER ?= typical
FREF ?= 5e8
RUNS := runs
RECORDS := doc/records

.PHONY: setup loop test pytest signoff plots line cell bias-sweep clean

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# MAIN JOB
loop: setup
	$(PYTHON) -m hilat.loop --corner $(CORNER) --fref $(FREF) --dir $(RUNS)/loop_$(CORNER)
	$(PYTHON) -m hilat.plots lock $(RUNS)/loop_$(CORNER) doc/plots/lock_transient.png

# TESTS
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/hilat.toml

# PLOTS
plots: loop
	$(PYTHON) -m hilat.line --dir $(RUNS)/line_$(CORNER)
	$(PYTHON) -m hilat.plots tuning $(RUNS)/line_$(CORNER) doc/plots/tuning_curves.png

# SINGLE BENCHES
line:
	signoff sim signoff/hilat.toml line --corner $(CORNER)

cell:
	signoff sim signoff/hilat.toml cell --corner $(CORNER)

# RECORDED SWEEPS
bias-sweep:
	mkdir -p $(RECORDS)
	for corner in typical slow; do \
	  $(PYTHON) -m hilat.spice benches/cp_sweep.sp --corner $$corner --dir $(RUNS)/cp_sweep_$$corner \
	    > $(RECORDS)/bias_sweep_$$corner.txt 2>&1 || echo "FAILED" >> $(RECORDS)/bias_sweep_$$corner.txt; \
	  $(PYTHON) -m hilat.spice benches/rbias_sweep.sp --corner $$corner --dir $(RUNS)/rbias_sweep_$$corner \
	    >> $(RECORDS)/bias_sweep_$$corner.txt 2>&1 || echo "FAILED" >> $(RECORDS)/bias_sweep_$$corner.txt; \
	done

clean:
	rm -rf $(RUNS) build
