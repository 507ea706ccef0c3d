# Numira

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_025C_1v80
PYTHON_EXE ?= python3
BENCHES := loop model standby vco drift pfdcp preset duty divn
CROSSING_BENCHES ?= vco drift pfdcp preset duty divn
CROSSINGS := ss_n40C_1v71,ff_125C_1v71,ss_125C_1v71_rclow,ff_n40C_1v89_rchigh
CROSSING_SIM = signoff sim dev/crossings.toml $$bench -j 2 --corner $(CROSSINGS)
RUN ?= build/signoff
NOISE_CORNERS := tt_025C_1v80,ss_125C_1v71,ff_n40C_1v89,$(CROSSINGS)

.PHONY: all $(BENCHES) logic synth flow layout test signoff check characteristics crossings noise_split noise_check ring_checks plots clean

all: loop

# Install the Python packages, and again whenever their list changes
# make plots alone also installs requirements-plots.txt (matplotlib).
build/%.stamp: %.txt
	mkdir -p build
	python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check -r $<
	touch $@

$(BENCHES) logic test signoff characteristics crossings noise_split noise_check ring_checks: build/requirements.stamp
plots: build/requirements.stamp build/requirements-plots.stamp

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
LAYOUT_GDS := $(LAYOUTS:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_GDS)

# Build the drawn blocks before any bench that simulates them
$(BENCHES) logic crossings noise_split noise_check ring_checks: $(LAYOUT_GDS)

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

# Run the short configurations in the background beside the loop's, and print their logs after it
# They run niced on three cores, because every extra run on a full machine slows the standby
# and loop benches, which set the wall time.
signoff:
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(filter-out signoff/numira.toml,$(CONFIGS)); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config, in the background into build/logs/signoff-$$name.log"; \
	  nice -n 10 signoff run $$config -j 3 > build/logs/signoff-$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	echo "signoff run signoff/numira.toml"; \
	signoff run signoff/numira.toml || status=1; \
	for entry in $$pids; do \
	  pid=$${entry%%:*}; name=$${entry#*:}; \
	  wait $$pid || status=1; \
	  echo "signoff run signoff/$$name.toml"; cat build/logs/signoff-$$name.log; \
	done; \
	exit $$status

# Regenerate the tables from this run and print how they differ from the committed ones.
# The difference is shown, not judged, and a run that can't be read fails the step.
check: test layout signoff
	python3 doc/characteristics.py signoff build/signoff --out build/characteristics
	python3 doc/characteristics.py diff build/characteristics

# Write doc/characteristics.rst and the README's results table from the sign-off run in RUN
characteristics:
	python3 doc/characteristics.py signoff $(RUN)

# signoff sim records no input hashes, so the run starts only from a committed tree and
# build/crossings/run.txt records the commit once the tree is found unchanged at the end.
crossings:
	@if [ -n "$$(git status --porcelain)" ]; then \
	  echo "crossings: the tree has uncommitted changes; commit them first, because the table names the run's commit" >&2; \
	  git status --short >&2; exit 1; \
	fi
	rm -rf build/crossings
	mkdir -p build/crossings
	@commit=$$(git rev-parse --short HEAD); \
	for bench in $(CROSSING_BENCHES); do \
	  echo "$(CROSSING_SIM) --out build/crossings/$$bench"; \
	  $(CROSSING_SIM) --out build/crossings/$$bench || exit 1; \
	done; \
	if [ -n "$$(git status --porcelain)" ] || [ "$$(git rev-parse --short HEAD)" != "$$commit" ]; then \
	  echo "crossings: the tree changed during the run, so no commit can be named for it" >&2; exit 1; \
	fi; \
	printf 'commit = %s\ncommand = %s\n' "$$commit" '$(subst $$bench,BENCH,$(CROSSING_SIM))' > build/crossings/run.txt
	python3 doc/characteristics.py crossings build/crossings

# Split the ring source's noise by device at the corners and crossings, outside CI
noise_split:
	signoff sim dev/noise.toml noise_split -j 2 --corner $(NOISE_CORNERS) --out build/noise/split

# Check the estimate's mapping with injected noise, outside CI
noise_check:
	signoff sim dev/noise.toml noise_check --corner $(CORNER) --out build/noise/check-$(CORNER)

# Ring bias checks on transistors, outside CI; RING_CHECKS passes options such as -j 2 or --only cold_start
ring_checks:
	python3 dev/ring_checks/run.py $(RING_CHECKS)

# RESULTS names another sign-off results folder, for example a copy of a CI run's spec folder
plots: layout
	python3 doc/plots.py $(RESULTS)
	python3 doc/plot_noise.py $(RESULTS)
	$(PYTHON_EXE) doc/plot_layout.py
	python3 doc/plots.py --standby $(RESULTS)

clean:
	rm -rf build
