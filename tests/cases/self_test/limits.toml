# A small configuration for the self-test report's tests.
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 125

[[spec]]
name = "ring_fmax"
figure = "ring.fmax_mhz"
min = 800
unit = "MHz"
about = "Ring, highest frequency of band 7 over the control window (transistors)"

[[spec]]
name = "loop_bandwidth"
figure = "model.bandwidth_mhz"
min = 1.5
max = 2.5
unit = "MHz"
about = "Closed-loop -3 dB bandwidth after trim, every band (model)"

[[spec]]
name = "lms_settling"
figure = "model.lms_settle_us"
max = 50
unit = "us"
about = "LMS settling from a DAC gain 30 % off (model)"

[[spec]]
name = "model_agreement"
figure = "loop.step_agreement_pct"
max = 20
unit = "%"
about = "Model against transistor loop on the response to a reference phase step"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "the logic bench runs once around the model"
about = "Self-checking logic bench failures"

[[spec]]
name = "area"
figure = "model.area_mm2"
unit = "mm2"
stretch = true
about = "Area of the IP, reported (device estimate until drawn)"
