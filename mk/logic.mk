# Logic builds, the long bit-exact run, the directed run and synthesis

LOGIC_RTL := rtl/loop_logic.sv
LOGIC_BUILD := build/logic
IVERILOG_FLAGS := -g2012

.PHONY: cosim mash-check logic-top logic-synth logic-directed

# Top-level sources, package first
LOGIC_TOP_RTL := rtl/simsplit_logic_pkg.sv $(filter-out rtl/simsplit_logic_pkg.sv,$(wildcard rtl/*.sv))

logic-top: $(LOGIC_BUILD)/simsplit_logic.vvp

$(LOGIC_BUILD)/simsplit_logic.vvp: $(LOGIC_TOP_RTL)
	mkdir -p $(LOGIC_BUILD)
	iverilog $(IVERILOG_FLAGS) -s simsplit_logic -o $@ $^

# Directed run of the sequencer around a rough oscillator model
$(LOGIC_BUILD)/logic_directed.vvp: $(LOGIC_TOP_RTL) bench/logic_directed_tb.sv
	mkdir -p $(LOGIC_BUILD)
	iverilog $(IVERILOG_FLAGS) -s logic_directed_tb -o $@ $^

logic-directed: $(LOGIC_BUILD)/logic_directed.vvp
	vvp -n $< | tee $(LOGIC_BUILD)/logic_directed.log
	grep -q '^logic_directed_tb: 0 failures$$' $(LOGIC_BUILD)/logic_directed.log

# Generic synthesis, printing the cell count
logic-synth: $(LOGIC_TOP_RTL)
	mkdir -p $(LOGIC_BUILD)
	yosys -q -l $(LOGIC_BUILD)/synth.log -p "read_slang $^; synth -top simsplit_logic; stat"
	grep -E '^ +[0-9]+ +cells$$' $(LOGIC_BUILD)/synth.log | tail -n 1

cosim: $(LOGIC_BUILD)/logic_cosim.vvp

$(LOGIC_BUILD)/logic_cosim.vvp: $(LOGIC_RTL) bench/logic_cosim.sv
	mkdir -p $(LOGIC_BUILD)
	iverilog $(IVERILOG_FLAGS) -s logic_cosim -o $@ $^

$(LOGIC_BUILD)/logic_mash_check.vvp: $(LOGIC_RTL) bench/logic_mash_check_tb.sv
	mkdir -p $(LOGIC_BUILD)
	iverilog $(IVERILOG_FLAGS) -s logic_mash_check_tb -o $@ $^

# Verilator runs the 2^22 cycles about fifty times faster than Icarus.
$(LOGIC_BUILD)/verilator/logic_mash_check: $(LOGIC_RTL) bench/logic_mash_check_tb.sv
	mkdir -p $(LOGIC_BUILD)
	verilator --binary --timing -O3 -j 2 --top-module logic_mash_check_tb \
		-Mdir $(LOGIC_BUILD)/verilator -o logic_mash_check $^

mash-check: $(LOGIC_BUILD)/verilator/logic_mash_check $(LOGIC_BUILD)/logic_mash_check.vvp model/logic_golden.py
	python3 bench/logic_mash_check.py --verilator $(LOGIC_BUILD)/verilator/logic_mash_check \
		--vvp $(LOGIC_BUILD)/logic_mash_check.vvp --dir $(LOGIC_BUILD)/mash_check
