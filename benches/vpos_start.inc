* converter start levels at 20 mA, by corner and code
* VE by corner and code, 0.5 us before a set
* tt and ff_hot from the last ten periods of the runs
*   signoff sim signoff/akispwm.toml vpos --corner C --at dim=N --at tstop=45e-6
* ss_cold takes 0.340 V at every code, where the settled runs there read 0.337
* to 0.340 V; ff_hot code 7 is estimated from the tt pattern.
.param ve_tt = {code < 0.5 ? 0.4161 : code < 1.5 ? 0.4168 : code < 2.5 ? 0.4172 : code < 3.5 ? 0.4184 : code < 4.5 ? 0.4195 : code < 5.5 ? 0.4208 : code < 6.5 ? 0.4212 : 0.4225}
.param ve_ff = {code < 0.5 ? 0.5208 : code < 1.5 ? 0.5228 : code < 2.5 ? 0.5242 : code < 3.5 ? 0.5257 : code < 4.5 ? 0.5269 : code < 5.5 ? 0.5283 : code < 6.5 ? 0.5291 : 0.5305}
.param ve0 = {vdd < 1.7 ? 0.340 : vdd > 1.9 ? ve_ff : ve_tt}
* VPOS above the EA's balance, by corner (ss_cold, ff_hot, tt), the same for every code
* within 0.1 mV: the settled level less the second period's in the 30 us runs
*   signoff sim signoff/akispwm.toml vpos --corner C --at dim=N --at tstop=30e-6
.param dvpos = {vdd < 1.7 ? -0.13e-3 : vdd > 1.9 ? -0.87e-3 : -0.80e-3}
