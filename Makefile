# hakea-dpll

PYTHON ?= python3
CORNER ?= tt

.PHONY: setup test pytest signoff loop osc tdc divider logic crossings clean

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

osc tdc divider:
	signoff sim signoff/hakea.toml $@ --corner $(CORNER)

logic:
	$(PYTHON) -m pytest -q tests/test_logic.py

clean:
	rm -rf build spec
