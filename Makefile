# hakea-dpll

PYTHON ?= python3
CORNER ?= tt

.PHONY: setup test pytest signoff loop plots slice osc tdc divider logic clean

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# What CI runs: unit and logic tests, then the whole sign-off
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/hakea.toml

# Typical-corner closed loop on transistors, with its lock-transient plot
loop:
	$(PYTHON) benches/loop.py --corner $(CORNER) --plot doc/plots/lock_$(CORNER).png

# Tuning curves from the osc bench at the three corners
plots:
	for corner in tt ss_hot ff_cold; do \
		$(PYTHON) benches/osc.py --corner $$corner --folder build/plots/osc_$$corner || exit 1; \
	done
	$(PYTHON) doc/plots/tuning.py build/plots/osc_tt/osc_bands.csv build/plots/osc_ss_hot/osc_bands.csv \
		build/plots/osc_ff_cold/osc_bands.csv --output doc/plots/tuning.png

# A 2 ns slice of the closed loop on transistors, timed, at each corner
slice:
	for corner in tt ss_hot ff_cold; do $(PYTHON) benches/slice.py --corner $$corner || exit 1; done

osc tdc divider:
	signoff sim signoff/hakea.toml $@ --corner $(CORNER)

logic:
	$(PYTHON) -m pytest -q tests/test_logic.py

clean:
	rm -rf build spec
