# Numira

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_025C_1v80

.PHONY: all loop vco logic synth test signoff check plots clean

all: loop

loop:
	signoff sim signoff/numira.toml loop --corner $(CORNER)

vco:
	signoff sim signoff/numira.toml vco --corner $(CORNER)

logic:
	signoff sim signoff/numira.toml logic --corner tt_025C_1v80 --out build/work/logic-tt

synth:
	mkdir -p build/synth
	yosys -c rtl/synth.tcl -l build/synth/numira_ctrl.log

test:
	python3 -m pytest -v tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: test signoff

plots:
	python3 doc/plots.py

clean:
	rm -rf build
