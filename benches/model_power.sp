model switch resistance, driver delays, gate energy and switch node capacitance

* battery and core rail
Vbat bat 0 {vbat}
Rbat bat vb 0.15
Cbat vb cbat_esr 10u
Rbat_esr cbat_esr 0 10m
Vdd vdd 0 {vdd}
Voff off_req 0 0

* on-resistance, each switch carrying 100 mA with its gate driven by the driver
Xdrv_p vb 0 vdd 0 vdd off_req gpp gnp lsonp driver
Xon_p vb 0 swp gpp gnp power_stage
Ip swp 0 100m
Xdrv_n vb 0 vdd 0 off_req vdd gpn gnn lsonn driver
Xon_n vb 0 swn gpn gnn power_stage
In 0 swn 100m

* delays and gate energy in a buck cycle: HS for 400 ns, LS for 175 ns, at 1 MHz
* The driver has its own supply pin, so its energy is all that it draws from VBAT.
Vhs hs_src 0 pulse(0 {vdd} 200n 2n 2n 398n 1u)
Rhs hs_src hs 1k
Vls ls_src 0 pwl(0 0 600n 0 602n {vdd} 775n {vdd} 777n 0 1.6u 0 1.602u {vdd} 1.775u {vdd} 1.777u 0 2.6u 0 2.602u {vdd} 2.775u {vdd} 2.777u 0)
Rls ls_src ls 1k
Vq vb vb_drv 0
Xdrv vb_drv 0 vdd 0 hs ls gp gn lson driver
Xpwr vb 0 sw gp gn power_stage
Lout sw lx 4.7u
Rcore sw lx 590
Rdcr lx vpos 0.2
Resr vpos cout_int 10m
Cout cout_int 0 10u
Clson lson 0 20f
.ic v(vpos)=2.5 v(cout_int)=2.5 v(lx)=2.5 v(sw)=2.5

* switch node capacitance with both switches off
Vlow low 0 0
Xdrv_c vb 0 vdd 0 low low gpc gnc lsonc driver
Xpwr_c vb 0 swc gpc gnc power_stage
Vswc swc 0 2.5 ac 1

* reservoirs at their working level
.ic v(xdrv.res)={0.44*vbat} v(xdrv_p.res)={0.44*vbat} v(xdrv_n.res)={0.44*vbat} v(xdrv_c.res)={0.44*vbat}

.csparam vdd_level = {vdd}
.option method=gear
.control
save v(vb) v(swp) v(swn) v(hs) v(ls) v(gp) v(gn) v(sw) i(vq) v(xdrv.res) i(vswc)
op
ac lin 1 1meg 1meg
let csw = abs(imag(i(vswc))) / (2 * pi * 1meg)
echo "csw_f = $&csw"

tran 0.2n 2.8u 0 1n
let vbat_level = v(vb)[0]
let mid = 0.5 * vbat_level
let half = 0.5 * vdd_level

* on-resistance while the requests are static
meas tran vb_on find v(vb) at=150n
meas tran vswp_on find v(swp) at=150n
meas tran vswn_on find v(swn) at=150n
let ron_p = (vb_on - vswp_on) / 0.1
let ron_n = vswn_on / 0.1
echo "ron_p_ohm = $&ron_p"
echo "ron_n_ohm = $&ron_n"

* driver delays from the requests, second cycle
meas tran t_hs_rise when v(hs)=$&half rise=2
meas tran t_gp_fall when v(gp)=$&mid fall=2
meas tran t_hs_fall when v(hs)=$&half fall=2
meas tran t_gp_rise when v(gp)=$&mid rise=2
meas tran t_gn_rise when v(gn)=$&mid rise=2
meas tran t_ls_fall when v(ls)=$&half fall=2
meas tran t_gn_fall when v(gn)=$&mid fall=2
let t_p_on = t_gp_fall - t_hs_rise
let t_p_off = t_gp_rise - t_hs_fall
let t_dead = t_gn_rise - t_gp_rise
let t_n_off = t_gn_fall - t_ls_fall
echo "t_p_on_s = $&t_p_on"
echo "t_p_off_s = $&t_p_off"
echo "t_dead_s = $&t_dead"
echo "t_n_off_s = $&t_n_off"

* gate energy per cycle, last two cycles
* The energy that the reservoir lost over them is added back with 250 pF, more
* than it holds at any corner, so a reservoir still settling can only raise it.
let p_drv = v(vb) * i(vq)
meas tran e_drv integ p_drv from=0.8u to=2.8u
meas tran res_start find v(xdrv.res) at=0.8u
meas tran res_end find v(xdrv.res) at=2.8u
let e_res = 0.5 * 250p * (res_start^2 - res_end^2)
if e_res < 0
  let e_res = 0
end
let gate_energy = (e_drv + e_res) / 2
echo "gate_energy_j = $&gate_energy"
.endc
.end
