# Numira

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_025C_1v80
PYTHON_EXE ?= python3
BENCHES := loop model standby vco drift pfdcp preset duty divn
CROSSINGS := ss_n40C_1v71,ff_125C_1v71,ss_125C_1v71_rclow,ff_n40C_1v89_rchigh

.PHONY: all $(BENCHES) logic synth flow layout test signoff check crossings plots clean

all: loop

$(BENCHES):
	signoff sim signoff/numira.toml $@ --corner $(CORNER) --samples 0 --out build/sim/$@-$(CORNER)

logic:
	signoff sim signoff/numira.toml logic --corner tt_025C_1v80 --out build/sim/logic-tt_025C_1v80

synth:
	mkdir -p build/synth
	yosys -c rtl/synth.tcl -l build/synth/numira_ctrl.log

# Route the logic and write its measured lock window for the model
flow:
	flow/run.sh flow/lock_window.txt

LAYOUTS := numira_pfd numira_cp
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUTS:%=build/layout/%.gds)

# Run each layout script in build/layout, where Magic leaves its generated cells
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< </dev/null >$*.log 2>&1
	@if grep -q "^Error" build/layout/$*.log || [ ! -s $@ ]; then \
	  echo "layout: $< failed, see build/layout/$*.log" >&2; rm -f $@; exit 1; \
	fi

test:
	python3 -m pytest -v tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: test layout signoff

crossings:
	@for bench in vco pfdcp preset duty divn; do \
	  signoff sim dev/crossings.toml $$bench -j 2 --corner $(CROSSINGS) --out build/crossings/$$bench || exit 1; \
	done

# Ring bias checks on transistors, outside CI; RING_CHECKS passes options such as -j 2 or --only cold_start
.PHONY: ring_checks
ring_checks: layout
	python3 dev/ring_checks/run.py $(RING_CHECKS)

# RESULTS names another sign-off results folder, for example a copy of a CI run's spec folder
plots: layout
	python3 doc/plots.py $(RESULTS)
	python3 doc/plot_noise.py $(RESULTS)
	$(PYTHON_EXE) doc/plot_layout.py
	python3 doc/plots.py --standby $(RESULTS)

clean:
	rm -rf build
