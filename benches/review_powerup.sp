akispwm power-up with the latch preset set
.param code = 5
.param iload = 5m
.param force = {forced}
.param tramp = 10u
.param tpreset = 3u
.param tstop = 80u

* the board's top cells, written out here for the ramped VDD
.include cells/akispwm.sp
.include cells/spwm_logic.sp

* battery, 0.15 ohm, 10 uF at the pin
vbat_src bat_src 0 {vbat}
rbat bat_src bat_node 0.15
cbat bat_node bat_esr 10u
rbat_esr bat_esr 0 10m
vibat bat_node vbat_pin 0

* core rail ramped from zero, 1 ohm, 100 nF at the pin
vvdd_src vdd_src 0 pwl(0 0 {tramp} {vdd})
rvdd vdd_src vdd_node 1
cvdd vdd_node 0 100n
vivdd vdd_node vdd_pin 0

* buffered reference
vref_src ref_src 0 1.2
rref ref_src vref 1k

* 1 MHz clock, already running
vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_src clk 50

* logic pins, EN asserted from the start
.param dim2 = {floor(code / 4)}
.param dim1 = {floor(code / 2) - 2 * floor(code / 4)}
.param dim0 = {code - 2 * floor(code / 2)}
vdim2 dim2_src 0 {vdd * dim2}
rdim2 dim2_src dim2 1k
vdim1 dim1_src 0 {vdd * dim1}
rdim1 dim1_src dim1 1k
vdim0 dim0_src 0 {vdd * dim0}
rdim0 dim0_src dim0 1k
vforce force_src 0 {vdd * force}
rforce force_src force 1k
ven en_src 0 {vdd}
ren en_src en 1k

vnom vnom 0 {2.0 + 0.1 * code}

xdut vbat_pin 0 vdd_pin 0 sw vpos vref clk dim2 dim1 dim0 force en akispwm

* inductor: DCR in series, core loss across
lout sw l_mid 4.7u
rcore sw l_mid 590
rdcr l_mid vpos 0.2

* output capacitor with ESR
cout vcap 0 10u
resr vpos vcap 10m

* load through an ammeter
viload vpos load_node 0
iload load_node 0 {iload}

* latch preset
* A switch holds the latch output at the rail for the first tpreset of the ramp. An .ic on
* it also leaves the latch set at tt, but with VDD at zero the node drops from 1.8 V to about
* 0.4 V and floats above the rail, so the outcome would rest on leakage.
vpreset preset_ctl 0 pwl(0 1 {tpreset} 1 {tpreset + 10n} 0)
spreset vdd_pin xdut.xlogic.q preset_ctl 0 preset_switch
.model preset_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

.ic v(vpos)={2.0 + 0.1 * code} v(vcap)={2.0 + 0.1 * code}
* Gear, KLU and device bypass, steps up to 5 ns, as in the steady-state benches
.option method=gear klu bypass=1 itl1=400
.tran 10n {tstop} 0 5n

* il is the inductor's terminal current, core-loss resistor included
.control
save xdut.on xdut.ve xdut.bias_ok xdut.xlogic.q vpos vdd_pin lout#branch sw l_mid vnom
run
let on = v(xdut.on)
let q = v(xdut.xlogic.q)
let ve = v(xdut.ve)
let bias_ok = v(xdut.bias_ok)
let vdd = v(vdd_pin)
let il = i(lout) + (v(sw) - v(l_mid)) / 590
set wr_singlescale
set wr_vecnames
wrdata waves.txt on q ve bias_ok vpos vdd il vnom
rusage all
.endc
.end
