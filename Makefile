# MBALE build and sign-off

PYTHON ?= python3
CONFIGS := signoff/dac1.toml signoff/dac1_rc.toml signoff/dac2.toml
BESIDE := signoff/primitives.toml
CORNERS := tt ss_hot ss_cold ff_cold ff_hot

.PHONY: all gds rtl lock signoff charges switch-check check-dwa check-layout check-centroid dwa figures test clean

all: gds signoff

gds:
	$(PYTHON) -m mbale.build build/gds
	$(PYTHON) -m mbale.testcells build/gds

# DWA pointer logic for the co-simulation benches, 12 elements for DAC1 and 4 for DAC2
rtl:
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -P dwa_pointer.N=12 -s dwa_pointer -o build/rtl/dwa_pointer_12.vvp rtl/dwa_pointer.v
	iverilog -g2012 -Wall -P dwa_pointer.N=4 -s dwa_pointer -o build/rtl/dwa_pointer_4.vvp rtl/dwa_pointer.v

# Stand-alone Icarus test of the DWA pointer logic
check-dwa:
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s tb_dwa_pointer -o build/rtl/tb_dwa_pointer.vvp rtl/tb_dwa_pointer.v rtl/dwa_pointer.v
	vvp -n build/rtl/tb_dwa_pointer.vvp

# Layout matching of every built capacitor array and the arrays among the test cells
check-layout: gds
	$(PYTHON) -m mbale.checks.matching --folder build/gds --test-cells

# Gate centroids and symmetry of every pair and mirror test cell
check-centroid: gds
	$(PYTHON) -m mbale.checks.centroid --folder build/gds

# Copy the locked specification while designing; CI never runs this
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# The primitive test cells run beside the DAC configs, sharing the cores, and print when all are done
signoff: gds rtl
	@status=0; \
	( start=$$(date +%s); signoff run $(BESIDE) > build/beside.txt 2>&1; code=$$?; \
	  echo "signoff run $(BESIDE) took $$(( $$(date +%s) - start )) s" >> build/beside.txt; exit $$code ) & beside=$$!; \
	for config in $(CONFIGS); do \
		start=$$(date +%s); \
		signoff run $$config || status=$$?; \
		echo "signoff run $$config took $$(( $$(date +%s) - start )) s"; \
		[ $$status -eq 0 ] || break; \
	done; \
	wait $$beside || status=$$?; \
	cat build/beside.txt; \
	exit $$status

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

# DWA co-simulation of the extracted DAC1 at tt, with its picture
DWA_RUN := build/signoff/dac1.sim.dwa/spec/dwa/tt
dwa: gds rtl
	signoff sim signoff/dac1.toml dwa --corner tt
	PYTHONPATH=. $(PYTHON) doc/figures/dwa.py $(DWA_RUN)/dwa.txt doc/figures/dac1_dwa.png

# Pictures of the guides, committed with their generator
figures:
	PYTHONPATH=. $(PYTHON) doc/figures/draw.py doc/figures

test: check-dwa check-layout check-centroid
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
