# CHIBIQ switched-capacitor bandpass filter

PYTHON ?= python3
CONFIG := signoff/chibiq.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test signoff check blocks crossings trimrange layout layout-plot tables clean

# simulate the filter at tt and print f0, Q and gain
sim: layout
	signoff sim $(CONFIG) ringing --corner tt
	signoff sim $(CONFIG) tone --corner tt

# run the measurement tests
test:
	$(PYTHON) -m pytest -q
	$(PYTHON) doc/tables.py --check

# run every sign-off configuration whole; only SIGNOFF PASS is signed off
# every configuration runs even after one fails, and any failure fails the target
signoff: layout logic
	@failed=""; for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    /usr/bin/time -f "signoff: $$config took %e s wall, %U s user, %S s system" signoff run $$config || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff: failed:$$failed"; exit 1; fi

check: test signoff

# run the block benches at the three corners
BLOCK_BENCHES := clkgen ota_ac ota_cm bias_dc tgate trimcap
blocks:
	@set -e; for bench in $(BLOCK_BENCHES); do for corner in tt ss_cold ff_hot; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner --out build/signoff/blocks.$$bench.$$corner | head -n 1; \
	done; done

# run each block's bench once at the crossing corners, outside CI
crossings: layout
	signoff sim benches/crossings.toml clkgen ota_ac ota_cm bias_dc startup tgate bootsw trimcap release --out build/crossings

trimrange:
	signoff sim $(CONFIG) trimrange --corner tt

# draw the int1 slice into build/integ1/integ1.gds
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/integ1.tcl < /dev/null > build/integ1.log 2>&1 || (tail -20 build/integ1.log; exit 1)
	@grep "^integ1:" build/integ1.log
	signoff extract signoff/integ1.toml -D merged= integ1
	$(PYTHON) layout/merge_parallel.py build/extracted/integ1.spice build/extracted/integ1_merged.spice

# render the int1 slice to doc/integ1_layout.png
PYTHON_EXE ?= $(PYTHON)
layout-plot: layout
	$(PYTHON_EXE) doc/layout_plot.py build/integ1/integ1.gds doc/integ1_layout.png

# write the results tables of the README and the datasheet from doc/results
tables:
	$(PYTHON) doc/tables.py

clean:
	rm -rf build spec

# place and route the control logic into build/logic
.PHONY: logic
logic:
	$(PYTHON) flow/run.py --out build/logic
