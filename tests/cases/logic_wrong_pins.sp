* inverter with a pin missing
.subckt wrong_pins VDD VSS A Y
xinv A VSS VSS VDD Y sky130_fd_sc_hd__inv_1
.ends wrong_pins
