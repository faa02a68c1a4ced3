# Power of the routed logic at tt, with the activity of the locked loop
read_liberty $::env(POWER_LIBERTY)
read_verilog $::env(POWER_NETLIST)
link_design simsplit_logic
read_sdc $::env(POWER_SDC)
read_spef $::env(POWER_SPEF)
read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)
report_activity_annotation
report_power -digits 6
exit
