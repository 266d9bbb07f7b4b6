# routed sequencer at the typical corner, for the channel's power share
set results $::env(RESULTS_DIR)
set liberty sky130_fd_sc_hd__tt_025C_1v80

read_db $results/6_final.odb
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/$liberty.lib
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# activity
# pclk toggles at the SDC's 16 MHz. Every other input is given 0.1 transitions a clock, far above
# the display's rate (hsync and the code change about once in a 358-count line), and rst_n is
# held high as it is in operation.
set_power_activity -input -activity 0.1 -duty 0.5
set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1

set report [open $::env(POWER_REPORT) w]
puts $report "liberty $liberty"
puts $report "activity inputs 0.1 duty 0.5, rst_n held high, pclk 16 MHz"
close $report
report_power -digits 6 >> $::env(POWER_REPORT)
