# simsplit: build, benches and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all layout test pytest signoff report ip-model ip-model-reference loop loop-full loop-behavioural \
	divider-loaded tables ring-plot clean flow gate-level logic-power extraction-table cancel-compare

all: cosim logic-top layout

# the drawn split pump, checked by signoff/split_pump.toml
layout:
	$(PYTHON) layout/split_pump.py --out build/layout/split_pump.gds

test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, since the drawn block's checks are short beside the loop's.
# The first one's log is followed as it runs, the others are printed when they end.
# Their processes are held to the machine's cores, because above that each ngspice run's CPU
# time grows with the load, and row loop_cpu counts CPU time. The drawn block gets two jobs and
# the IP the cores less three, which the loop, cancel and divider benches fill with runs of
# their own, and the loop bench's three corners share three ngspice slots.
CORES := $(shell nproc)
DRAWN_JOBS := 2
IP_JOBS := $(shell cores=$(CORES); echo $$(( cores > 5 ? cores - 3 : 2 )))
LOOP_SLOTS := 3

signoff: all
	mkdir -p build
	@pids=""; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  case $$name in split_pump) jobs=$(DRAWN_JOBS);; *) jobs=$(IP_JOBS);; esac; \
	  : > build/signoff-$$name.log; \
	  echo "make signoff: $$name with $$jobs jobs, the loop bench's corners in $(LOOP_SLOTS) shared ngspice slots"; \
	  LOOP_PROCESSES=$(LOOP_SLOTS) LOOP_SLOT_DIR=$(CURDIR)/build/loop_slots \
	    signoff run $$config -j $$jobs > build/signoff-$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	first=$$(basename $(firstword $(CONFIGS)) .toml); \
	tail -n +1 -f --pid=$$(echo $$pids | cut -d' ' -f1) build/signoff-$$first.log; \
	for pid in $$pids; do wait $$pid || true; done; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  [ $$name = $$first ] || cat build/signoff-$$name.log; \
	  tail -n 1 build/signoff-$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	exit $$status

# doc/self_test.rst from the last whole signoff run in build/signoff/simsplit
report:
	$(PYTHON) doc/self_test.py

# the behavioural IP model's cold start on Icarus, held to the RTL's
ip-model:
	$(PYTHON) model/ip_model_check.py

# rewrite tests/cases/ip_model_cold_start.json from the logic bench's cold start on the RTL
ip-model-reference:
	$(PYTHON) model/cold_start_reference.py

loop: all
	signoff sim signoff/simsplit.toml loop --corner $(or $(CORNER),tt)

# the whole loop on transistors at 50 points a VCO cycle, without the two-run form
loop-full: all
	LOOP_FORM=full signoff sim signoff/simsplit.toml loop --corner $(or $(CORNER),tt)

# the loop on behavioural blocks; bench/loop_swap.py GROUP swaps one group for transistors
loop-behavioural: all
	$(PYTHON) bench/loop_swap.py behavioural

# the divider chain run from the ring with the core's loads, about an hour of CPU a corner
divider-loaded: all
	mkdir -p build
	sed -e 's#^command = "python3 -u bench/divider.py"#deck = "bench/divider_loaded.sp"#' \
	  -e '/^cell = \["div23_cell", "retimer"\]$$/d' signoff/simsplit.toml > build/divider_loaded.toml
	signoff sim build/divider_loaded.toml divider --corner $(or $(CORNER),tt)

# The cancel bench at ss on the whole transfer surface and on a mismatch sample's set of
# cycles, at the same seeds, each run forced to one method; about 20 minutes on three cores.
SAMPLES ?= 2
cancel-compare:
	signoff sim signoff/simsplit.toml cancel --corner ss --samples $(SAMPLES) -j 1 -D cancel_surface=whole \
	  --out build/cancel_compare/whole
	signoff sim signoff/simsplit.toml cancel --corner ss --samples $(SAMPLES) -j 3 -D cancel_surface=sample \
	  --out build/cancel_compare/sample
	$(PYTHON) bench/cancel_compare.py build/cancel_compare/whole build/cancel_compare/sample

# The stock OpenROAD flow on the logic, about 17 wall and 30 CPU minutes on two cores
flow:
	$(PYTHON) -u flow/run.py

# The logic bench's cases on the routed netlist against the RTL
gate-level:
	$(PYTHON) -u bench/logic/gate_level.py

# Power of the routed logic at tt with the locked loop's activity
logic-power:
	$(PYTHON) -u flow/power.py

# The schematic against extraction table, from signoff sim output folders of the pump, spur,
# cancel and split benches on each form (README, Schematic against extraction, names the
# runs and commits); name the commits they ran on.
EXTRACTION_RUNS ?= build/table
SCHEMATIC_COMMIT ?= $(shell git rev-parse --short HEAD)
EXTRACTED_COMMIT ?= $(shell git rev-parse --short HEAD)
extraction-table:
	$(PYTHON) bench/extraction_table.py --schematic $(SCHEMATIC_COMMIT) $(EXTRACTION_RUNS)/schematic \
	  --extracted $(EXTRACTED_COMMIT) $(EXTRACTION_RUNS)/extracted

tables:
	$(PYTHON) tables/make_tables.py

ring-plot:
	$(PYTHON) bench/ring_plot.py

clean:
	rm -rf build

include mk/logic.mk
