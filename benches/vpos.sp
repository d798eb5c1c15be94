akispwm VPOS accuracy at 20 mA
.param code = {dim}
.param iload = 20m
.param force = 0
.param en_start = 1
.param en_time = 1n
.param tstop = 30u

* working point by corner and code, VPOS and VE 0.5 us before a set
* tt and ff_hot from the last ten periods of the runs
*   signoff sim signoff/akispwm.toml vpos --corner C --at dim=N --at tstop=45e-6
* ss_cold had not settled in those runs (VPOS still rising by 0.3 to 1.7 mV a
* window), so it takes the tt code pattern less 7 mV; ff_hot code 7 is estimated
* from the tt pattern.
.param ve_tt = {code < 0.5 ? 0.4161 : code < 1.5 ? 0.4168 : code < 2.5 ? 0.4172 : code < 3.5 ? 0.4184 : code < 4.5 ? 0.4195 : code < 5.5 ? 0.4208 : code < 6.5 ? 0.4212 : 0.4225}
.param ve_ff = {code < 0.5 ? 0.5208 : code < 1.5 ? 0.5228 : code < 2.5 ? 0.5242 : code < 3.5 ? 0.5257 : code < 4.5 ? 0.5269 : code < 5.5 ? 0.5283 : code < 6.5 ? 0.5291 : 0.5305}
.param dv_tt = {code < 0.5 ? 0.29e-3 : code < 1.5 ? 0.68e-3 : code < 2.5 ? 2.45e-3 : code < 3.5 ? 3.87e-3 : code < 4.5 ? 3.36e-3 : code < 5.5 ? -1.02e-3 : code < 6.5 ? 4.35e-3 : 3.38e-3}
.param dv_ff = {code < 0.5 ? 0.44e-3 : code < 1.5 ? 0.65e-3 : code < 2.5 ? 2.25e-3 : code < 3.5 ? 3.72e-3 : code < 4.5 ? 3.46e-3 : code < 5.5 ? -0.84e-3 : code < 6.5 ? 4.58e-3 : 3.50e-3}
.param ve0 = {vdd < 1.7 ? 0.340 : vdd > 1.9 ? ve_ff : ve_tt}
.param dvpos = {vdd < 1.7 ? dv_tt - 7e-3 : vdd > 1.9 ? dv_ff : dv_tt}
.include benches/board.inc
.include benches/steady.inc
.end
