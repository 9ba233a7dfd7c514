# hakea-dpll

PYTHON ?= python3
CORNER ?= tt

.PHONY: setup test pytest signoff loop ramps settle plots noise-plot osc tdc tdc_ends tdc_word divider bias idac model gain logic flow flow-plot model-speed temperature-ramp clean

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# What CI runs: unit and logic tests beside the whole sign-off. pytest takes a few minutes of one
# core, so it runs while the sign-off's first hour goes on.
test:
	$(MAKE) --no-print-directory -j 2 pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# signoff queues the runs row by row, so the loop bench's corners come after the 24 osc runs and
# the TDC and model runs. With 34 jobs every one of them starts at once, and every bench but the
# loop runs at the least priority, on the cores that the loop's three runs leave. Those benches
# share one ngspice slot a core (HAKEA_SPICE_SLOTS), less one for each loop run in progress, so
# the cores are never oversubscribed.
signoff:
	slots=$$(mktemp -d) && HAKEA_SPICE_SLOTS=$$slots:$$(nproc) signoff run -j 34 signoff/hakea.toml; \
	status=$$?; rm -rf "$$slots"; exit $$status

SIM = signoff sim signoff/hakea.toml

# Typical-corner transistor loop, as CI runs it, and its lock-transient plot
loop:
	$(SIM) loop --corner tt --out build/loop
	cp build/loop/spec/loop/tt/lock_tt.png doc/plots/lock_tt.png

# Open-loop gain ramps on transistors, against the gains that the oscillator sweep gives
# signoff sim exits 1 here because the lock rows are not measured, so the bench's own figures decide
ramps:
	-$(SIM) loop --corner $(CORNER) -D loop_run=ramps --out build/ramps
	grep -E "^(g_[ip]|ramp_g_[ip]|sweep_over_ramp_g_[ip]) = " build/ramps/spec/loop/$(CORNER)/command.log

# Settling run with the behavioural ring and divider fitted at the corner
settle:
	-$(SIM) loop --corner $(CORNER) -D loop_run=settle --out build/settle
	grep -E "^behavioural_settle_cycles = " build/settle/spec/loop/$(CORNER)/command.log

# Tuning curves from the osc bench at each corner's own temperature, supply and resistors
plots:
	$(SIM) osc --corner tt --at temp=25 --at vdd=0.7 --at res_scale=1.0 --out build/plots/tt
	$(SIM) osc --corner ss_hot --at temp=125 --at vdd=0.665 --at res_scale=1.2 --out build/plots/ss_hot
	$(SIM) osc --corner ff_cold --at temp=-40 --at vdd=0.735 --at res_scale=0.8 --out build/plots/ff_cold
	$(PYTHON) doc/plots/tuning.py build/plots/tt/spec/osc/*/osc_bands.csv build/plots/ss_hot/spec/osc/*/osc_bands.csv \
		build/plots/ff_cold/spec/osc/*/osc_bands.csv --output doc/plots/tuning.png

# Phase noise by source at tt and 6 GHz, from the model bench's noise estimate
noise-plot:
	$(SIM) model --corner tt --out build/noise-plot
	$(PYTHON) doc/plots/phase_noise.py build/noise-plot/spec/model/tt/noise_n24.json --output doc/plots/phase_noise_tt.png

# The loop model against the behavioural settling run over the same 40 reference cycles
# signoff sim exits 1 here because the lock rows are not measured; the ratio takes the settling deck's own minutes
model-speed:
	-$(SIM) loop --corner tt -D loop_run=settle --out build/model-speed
	$(PYTHON) benches/model_speed.py --settle-log build/model-speed/spec/loop/tt/command.log

# The locked loop through -40 to 125 C and back at every N, from the drift records in tests/cases
temperature-ramp:
	$(PYTHON) -m hakea.ramp run tests/cases/fit_tt.json tests/cases/drift_tt.json
	$(PYTHON) -m hakea.ramp run tests/cases/fit_ff_cold.json tests/cases/drift_ff_cold.json
	$(PYTHON) -m hakea.ramp run tests/cases/fit_ss_hot.json tests/cases/drift_ss_hot.json

osc tdc tdc_ends tdc_word divider bias idac model gain:
	$(SIM) $@ --corner $(CORNER) --out build/$@

# The logic bench under cocotb around the fitted plants, and the reset test
logic:
	$(SIM) logic --corner tt --out build/logic

# The logic through the stock OpenROAD flow on ASAP7, and a picture of its routed layout
# The flow bench is not in the sign-off yet (flow_cpu_time in signoff/pending), so it runs on its own here
flow:
	$(PYTHON) benches/flow.py --out build/flow

flow-plot:
	$${PYTHON_EXE:-python3} doc/plots/flow_routed.py build/flow/spec/flow/tt/results/asap7/dpll_logic/base/6_final.gds \
		--output doc/plots/flow_routed.png

clean:
	rm -rf build spec
