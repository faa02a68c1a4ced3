# simsplit: build, benches and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test pytest signoff loop loop-full loop-behavioural divider-loaded tables ring-plot clean \
	flow gate-level logic-power

all: cosim logic-top

test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	mkdir -p build
	@for config in $(CONFIGS); do \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

loop: all
	signoff sim signoff/simsplit.toml loop --corner tt

# the whole loop on transistors at 50 points a VCO cycle, without the two-run form
loop-full: all
	LOOP_FORM=full signoff sim signoff/simsplit.toml loop --corner $(or $(CORNER),tt)

# the loop on behavioural blocks; bench/loop_swap.py GROUP swaps one group for transistors
loop-behavioural: all
	$(PYTHON) bench/loop_swap.py behavioural

# the divider chain run from the ring with the core's loads, about an hour of CPU a corner
divider-loaded: all
	mkdir -p build
	sed 's#bench/divider.sp#bench/divider_loaded.sp#' signoff/simsplit.toml > build/divider_loaded.toml
	signoff sim build/divider_loaded.toml divider --corner $(or $(CORNER),tt)

# The stock OpenROAD flow on the logic, about 50 minutes and one to two cores
flow:
	$(PYTHON) -u flow/run.py

# The logic bench's cases on the routed netlist against the RTL
gate-level:
	$(PYTHON) -u bench/logic/gate_level.py

# Power of the routed logic at tt with the locked loop's activity
logic-power:
	$(PYTHON) -u flow/power.py

tables:
	$(PYTHON) tables/make_tables.py

ring-plot:
	$(PYTHON) bench/ring_plot.py

clean:
	rm -rf build

include mk/logic.mk
