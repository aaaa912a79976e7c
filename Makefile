# MBALE build and sign-off

PYTHON ?= python3
CONFIGS := signoff/dac1.toml signoff/primitives.toml
CORNERS := tt ss_hot ss_cold ff_cold ff_hot

.PHONY: all gds lock signoff charges switch-check figures test clean

all: gds signoff

gds:
	$(PYTHON) -m mbale.build build/gds
	$(PYTHON) -m mbale.testcells build/gds

# Copy the locked specification while designing; CI never runs this
lock:
	rsync -rl --exclude pending ../shared/lock/ .

signoff: gds
	@for config in $(CONFIGS); do \
		start=$$(date +%s); \
		signoff run $$config; status=$$?; \
		echo "signoff run $$config took $$(( $$(date +%s) - start )) s"; \
		[ $$status -eq 0 ] || exit $$status; \
	done

# Unit charges of the DAC1 array at every corner, for the datasheet
charges: gds
	@mkdir -p build/charges
	@for corner in $(CORNERS); do \
		signoff sim signoff/dac1.toml array_charge --corner $$corner > build/charges/$$corner.txt || { cat build/charges/$$corner.txt; exit 1; }; \
		head -n 1 build/charges/$$corner.txt; \
	done

# Switch-level check of the DAC1 drivers on the netlist with wire resistance, with its picture
SWITCH_RUN := build/signoff/dac1_rc.sim.switch_check/spec/switch_check/ss_cold
switch-check: gds
	signoff sim signoff/dac1_rc.toml switch_check --corner ss_cold
	PYTHONPATH=. $(PYTHON) doc/figures/switch_check.py $(SWITCH_RUN)/switch_check.txt doc/figures/dac1_switch_check.png

# Pictures of the guides, committed with their generator
figures:
	PYTHONPATH=. $(PYTHON) doc/figures/draw.py doc/figures

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
