# simsplit

simsplit is a fractional-N clock generator IP for SKY130. It makes 600 to 800 MHz
from a 32 MHz crystal clock at 1.8 V plus or minus 5 % and -40 to 125 C, with a
loop bandwidth of 2 MHz so that the loop suppresses the ring oscillator's own
noise. A DAC cancels the delta-sigma quantization charge before the loop
filter, and a sign-error LMS loop trims the DAC gain from the voltage
difference of the two halves of a split loop filter, so the calibration never
sees the control voltage's DC level.

## Block diagram

```
 ref_in ─► ref_input_buffer ─► pfd ─up/dn─► charge_pump ─┐ sel = s[n] ┌─► loop_filter_half A ─ va ─┐
 32 MHz                        ▲            (one pair of   ├───────────┤      │ tie_switch (x2)        ├─► ring_vco ─► output_buffer ─► clk_out
                               │ div_pfd     sources)  dac ┘           └─► loop_filter_half B ─ vb ─┘          │
                               │                        ▲ bias_dac        sense_a - sense_b                  │ ph0
                               │                        └─ lms_vtoi ◄─ lms_integrator ─► window_comparator   │
                               └─ retimer ◄─ four div23_cell ◄────────────────────────────────────────────────┘
                                    │ dac_window, div_clk      ▲ P[3:0]
                                    ▼                          │
                           loop logic (rtl/): dithered MASH 1-1, e_cp, requantizer ─► code, sel
 bias_gen ─► bias currents;  ref_buffer ─► vmid and the V/R references of pump, DAC and V-to-I
```

## Results

Figures come from the schematic (no block is drawn yet). Each names the bench
and corner that made it.

RESULTS_TABLE

## Use

Two commands do all the set-up and use:

| command | what it does |
| --- | --- |
| `make loop` | builds the logic and runs the closed transistor loop at tt (`signoff sim signoff/simsplit.toml loop --corner tt`), printing its lock figures |
| `make test` | builds everything, runs the pytest tests and then `signoff run` on every configuration in signoff/ |

Other targets: `make loop-behavioural` (the loop on behavioural blocks with the
logic co-simulated), `make mash-check` (the long bit-exact run of the logic),
`make ring-plot`, `make tables` (the gm/ID and delay tables in tables/),
`make loop-full` (the whole loop on transistors at 50 points a VCO cycle, without
the two-run form).

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13,
Verilator, Yosys, the SKY130 PDK under `$PDK_ROOT`, Python 3.11 with numpy,
scipy, pytest and matplotlib, and `signoff`, the sign-off command installed on
this machine. `signoff run` prints one verdict on its last line, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending with its reason.

## Layout of the repository

| folder | holds |
| --- | --- |
| spice/ | one analog block a file, simsplit_core.sp and divider_chain.sp that wire them |
| rtl/ | the loop logic in SystemVerilog |
| bench/ | ngspice decks, the loop bench and the measurements, the behavioural blocks |
| model/ | the linear loop model and the logic's golden model |
| signoff/ | the configuration, the locked limits and the pending list |
| tables/ | gm/ID and inverter delay tables of the kit devices, with their generator |
| tests/ | pytest tests, with tests/cases for inputs written here |
| doc/ | block ports, design review, design notes and plots |
