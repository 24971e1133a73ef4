# usage: sta -no_init -no_splash -exit logic_power.tcl, with POWER_LIBERTY (a list of files), POWER_NETLIST,
# POWER_VCD and POWER_SCOPE set; writes logic_activity.rpt and logic_power.rpt in the working folder

foreach library $::env(POWER_LIBERTY) {
    read_liberty $library
}
read_verilog $::env(POWER_NETLIST)
link_design ilona_ctrl

# tc is the 6.4 GHz output divided by 25.6
set_cmd_units -time ns
create_clock -name ref_clk -period 4.0 [get_ports ref_clk]
create_clock -name tc -period [expr {25.6 / 6.4}] [get_ports tc]
set_clock_groups -asynchronous -group ref_clk -group tc

read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)
report_activity_annotation > logic_activity.rpt
report_power -digits 6 > logic_power.rpt
