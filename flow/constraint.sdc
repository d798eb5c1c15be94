# spwm_logic constraints

# clocks
create_clock -name CLK -period 1000 [get_ports CLK]
create_clock -name CKV -period 330 [get_ports CKV]
create_clock -name ZC -period 1000 [get_ports ZC]
set_clock_groups -asynchronous -group CLK -group CKV -group ZC
set_clock_uncertainty -setup 0.5 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_clock_transition 0.5 [all_clocks]

# pins
# The other inputs come from analog blocks or are static, so they are not
# timed against a clock.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs]
set_load 0.03 [all_outputs]

# latch and clear delay
# Break the latch loop at the feedback arc of the set side, so that set and
# reset both time through to ON and the clear. Keep the delay cells as
# instantiated, because the clear pulse is their delay.
set_disable_timing -from B -to Y [get_cells latchqn]
set_dont_touch [get_cells {qdelay1 qdelay2 qdelay3 qdelay4}]
