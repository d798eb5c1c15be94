akispwm DIM_P step from one code to another at a fixed load
.param code_from = 0
.param code_to = 7
.param load_ma = 50
.param code = {code_from}
.param iload = {load_ma * 1e-3}
.param force = 0
.param en_start = 1
.param en_time = 1n
.param tstep = 10u

* Run past the step by the discharge and the settling
* After a step down no pulse issues until the load alone has discharged the 10 uF
* output to the new code, so that time is added to the run ahead of tafter. A step
* up gets 250 us, because before C1 was held on a clamp VPOS at tt and 50 mA was
* still 0.8 % low 150 us after the step, and at 5 mA it overshot by 3 % and only
* the load brought it back; with the hold both are within 3 % after 100 us at tt
* (166 us at ff_hot and VBAT 3.3 V, where VPOS climbs on the current limit).
.param tafter = {code_to > code_from ? 250u : 150u}
.param tfall = {code_to < code_from ? 10u * 0.1 * (code_from - code_to) / iload : 0}
.param tstop = {tstep + tfall + tafter}

* Start levels by start and corner (ss_cold, ff_hot, tt)
* VE 0.5 us before a set and VPOS above the EA's balance, where a run of this deck
* with no step in it was heading over its last ten sets (scripts/start_levels.py):
*   signoff sim benches/review.toml review_code_levels --corner C --samples 0
*   --at code_from=N --at code_to=N --at load_ma=L [--at vbat=3.3] --at tstop=T -j 1
* with T 30 us at 50 mA and 40 us at 5 mA. Where two such runs from different starts
* headed to opposite sides, the level is where the line through their two headings
* meets the start (the slow root of the loop rings through the 30 us run).
* code 0 at 50 mA, VBAT 3.3 V: tt from its run (0.477 V and 1.2 mV at its start);
* ss_cold from its run (0.406 V, 4.7 mV at its start; VE headed -8.3 mV, VPOS
* -2.1 mV); ff_hot between its two runs (0.5647 V, 2.6 mV -> 0.6088 V, -4.7 mV;
* 0.613 V, -4.0 mV -> 0.5975 V, +5.6 mV)
.param ve_0_50 = {vdd < 1.7 ? 0.3978 : vdd > 1.9 ? 0.6004 : 0.4837}
.param dvpos_0_50 = {vdd < 1.7 ? 2.6e-3 : vdd > 1.9 ? -0.25e-3 : 0.8e-3}
* code 7 at 50 mA (the corner's VBAT): tt from its run (0.510 V and 2.0 mV at its
* start); ss_cold between its two runs (0.427 V, 0.2 mV -> 0.4343 V, -2.4 mV;
* 0.4343 V, -2.4 mV -> 0.4345 V, +0.65 mV); ff_hot from its run (0.6045 V, 1.8 mV at
* its start)
.param ve_7_50 = {vdd < 1.7 ? 0.4345 : vdd > 1.9 ? 0.6084 : 0.5013}
.param dvpos_7_50 = {vdd < 1.7 ? -0.9e-3 : vdd > 1.9 ? -0.15e-3 : 2.1e-3}
* code 0 at 5 mA: tt from its run (0.3752 V and -0.5 mV at its start); ss_cold from
* its run (0.2929 V, -0.8 mV at its start); ff_hot from its run (0.4815 V, -1.0 mV
* at its start; VE headed down by 9 mV and VPOS peaked 2 mV up and turned, so the
* typed VPOS is half of that peak)
.param ve_0_5 = {vdd < 1.7 ? 0.2900 : vdd > 1.9 ? 0.471 : 0.3700}
.param dvpos_0_5 = {vdd < 1.7 ? 0.3e-3 : vdd > 1.9 ? 0.5e-3 : 0.2e-3}
* code 7 at 5 mA: tt as code 0 at 5 mA; ss_cold and ff_hot from their runs
* (0.2929 V, -0.8 mV and 0.4815 V, -1.0 mV at their starts)
.param ve_7_5 = {vdd < 1.7 ? 0.2935 : vdd > 1.9 ? 0.4816 : 0.3769}
.param dvpos_7_5 = {vdd < 1.7 ? -0.45e-3 : vdd > 1.9 ? -0.35e-3 : -0.9e-3}

* Pick the start's levels
.param heavy = {load_ma > 20 ? 1 : 0}
.param ve_7 = {heavy ? ve_7_50 : ve_7_5}
.param ve_0 = {heavy ? ve_0_50 : ve_0_5}
.param dvpos_7 = {heavy ? dvpos_7_50 : dvpos_7_5}
.param dvpos_0 = {heavy ? dvpos_0_50 : dvpos_0_5}
.param ve0 = {code_from > 3.5 ? ve_7 : ve_0}
.param dvpos = {code_from > 3.5 ? dvpos_7 : dvpos_0}
.param first_pass = 0
.include benches/board.inc

* Override the DIM_P pins through their 1 kohm source resistors
* Each pin whose bit changes takes VDD / 1 kohm at the step, sunk where the bit
* falls and sourced where it rises.
.param to2 = {floor(code_to / 4)}
.param to1 = {floor(code_to / 2) - 2 * floor(code_to / 4)}
.param to0 = {code_to - 2 * floor(code_to / 2)}
idim2 dim2 0 pwl(0 0 {tstep} 0 {tstep + 2n} {(dim2 - to2) * vdd * 1m})
idim1 dim1 0 pwl(0 0 {tstep} 0 {tstep + 2n} {(dim1 - to1) * vdd * 1m})
idim0 dim0 0 pwl(0 0 {tstep} 0 {tstep + 2n} {(dim0 - to0) * vdd * 1m})

* target of the code in force, read by the measurement
vtarget target 0 pwl(0 {2.0 + 0.1 * code_from} {tstep} {2.0 + 0.1 * code_from} {tstep + 2n} {2.0 + 0.1 * code_to})

.control
set start_saves = ( xdut.on xdut.ve vpos vdd_pin target )
.endc
.include benches/start.inc

.control
let on = v(xdut.on)
let ve = v(xdut.ve)
let vdd = v(vdd_pin)
let target = v(target)
set wr_singlescale
set wr_vecnames
wrdata waves.txt on ve vpos vdd target
rusage all
.endc
.end
