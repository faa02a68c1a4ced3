include = "tests/cases/self_test/limits.toml"

[[bench]]
name = "ring"
deck = "bench/ring.sp"

[[bench]]
name = "logic"
command = "python3 -u bench/logic/run.py"
no_corners = "the RTL runs around a behavioural model in Icarus, so no process corner bears on it"

[[spec]]
name = "band_overlap_over_temperature"
figure = "ring.band_overlap_pct"
min = 5
unit = "%"
at = {temp = [-40, 125]}
about = "Overlap of each pair of adjacent bands, at -40 and 125 C (transistors)"

[[spec]]
name = "pump_sel_kick"
figure = "pump.sel_kick_fc"
min = -0.3
max = 0.3
unit = "fC"
corners = ["ss"]
samples = 2
about = "Charge moved between the halves by one sel change (transistors)"

[[fault]]
name = "monitor_threshold_sign"
patch = "tests/faults/monitor_threshold_sign.patch"
fails = "spec:logic_bench"

[[fault]]
patch = "tests/faults/dn_trim_bit3_units.patch"
fails = "spec:pump_up_down"
