akispwm efficiency over load and code
.param code = {dim}
.param iload = {load_ma * 1e-3}
.param en_start = 1
.param en_time = 1n
.param first_pass = 1
* Near the hand-over from the VCO to CLK (about 33 mA) the set period changes
* between the two clocks and the runs take longer to settle.
.param tstop = {load_ma < 7 ? 50e-6 : load_ma < 15 ? 40e-6 : load_ma < 25 ? 30e-6 : load_ma < 40 ? 50e-6 : 40e-6}

* VE and VPOS start levels by corner (ss_cold, ff_hot, tt)
* The 5, 20 and 50 mA levels at code 5 are those of load5, vpos and load50 (SPWM)
* and load5_forced (FORCE_PWM). Other loads start from a straight line between
* them, and every run makes a 6 us first pass that moves VE to its own level.
.param ve5 = {force > 0.5 ? (vdd < 1.7 ? 0.217 : vdd > 1.9 ? 0.3905 : 0.2905) : (vdd < 1.7 ? 0.2929 : vdd > 1.9 ? 0.4815 : 0.3752)}
.param ve20 = {vdd < 1.7 ? 0.340 : vdd > 1.9 ? 0.5283 : 0.4208}
.param ve50 = {vdd < 1.7 ? 0.402 : vdd > 1.9 ? 0.6045 : 0.498}
.param dv5 = {force > 0.5 ? (vdd < 1.7 ? 0 : vdd > 1.9 ? 0.5e-3 : 1.5e-3) : (vdd < 1.7 ? -0.8e-3 : vdd > 1.9 ? -1.0e-3 : -0.5e-3)}
.param dv20 = {vdd < 1.7 ? -0.13e-3 : vdd > 1.9 ? -0.87e-3 : -0.80e-3}
.param dv50 = {vdd < 1.7 ? 3.1e-3 : vdd > 1.9 ? 1.8e-3 : 2.8e-3}
.param ve0 = {load_ma < 20 ? ve5 + (ve20 - ve5) * (load_ma - 5) / 15 : ve20 + (ve50 - ve20) * (load_ma - 20) / 30}
.param dvpos = {load_ma < 20 ? dv5 + (dv20 - dv5) * (load_ma - 5) / 15 : dv20 + (dv50 - dv20) * (load_ma - 20) / 30}
.include benches/board.inc
.include benches/steady.inc
.end
