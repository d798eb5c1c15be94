* steady-state run: precharged output and VE, the measured nodes written for the measurement
* The first set comes at the first CLK edge, 0.5 us in, so VE starts at its settled level
* 0.5 us before a set, and VPOS where the error amplifier balances at that VE.
.param vstart = {2.0 + 0.1 * code}

* VE starts at the run's own VC0 plus the corner's step ve0 - vc0_0
* Over the eight mismatch samples VE spreads by 90 mV, and its shift follows the
* sample's shift of VC0 in the operating point (about 1.1 times it, within 5 mV).
* A switch holds VE there through the operating point and opens at 2 ns. vc0_0
* is VC0 in the operating point at each corner (ss_cold, ff_hot, tt), the same for
* every code and load within 0.01 mV (signoff sim ... --at tstop=2e-8, VC0 printed).
.param vc0_0 = {vdd < 1.7 ? 0.1468 : vdd > 1.9 ? 0.2711 : 0.2032}
bve0 ve_start 0 v = v(xdut.vc0) + {ve0 - vc0_0}
sve0 ve_start xdut.ve ve_hold 0 ve_switch
vve_hold ve_hold 0 pwl(0 1 1n 1 2n 0)

* Hold the EA's inner node n1, and VPOS where the input stage balances
* With VE held, the EA's input stage would rail and drag VE down by 0.2 V in the
* first 10 ns, so a switch holds n1 at the level that carries the output current
* (n1_0 by corner, ss_cold, ff_hot, tt, the same for every code and load within
* 6 mV, from the vpos runs at code 5). Another switch holds VPOS, and the control
* section below sets its source where the input stage needs no current from the
* n1 switch, so VPOS starts at each corner's and each sample's own balance. Both
* switches open with the VE switch.
.param n1_0 = {vdd < 1.7 ? 0.815 : vdd > 1.9 ? 1.433 : 1.138}
vn1_src n1_src 0 {n1_0}
vn1_sense n1_src n1_held 0
sn1 n1_held xdut.xea.n1 ve_hold 0 ve_switch
vvpos0 vpos_start 0 {vstart}
.csparam dvpos = {dvpos}
svpos0 vpos_start vpos ve_hold 0 vpos_switch
.model ve_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
.model vpos_switch sw vt=0.5 vh=0.1 ron=1m roff=1e12

* Start enabled, in the state between two cycles
* The operating point holds EN high, so the EA is not parked. The latch and the
* selector, timeout and zero-current flops are bistable, so their inner nodes get
* the state after a finished cycle: latch reset, selector and timeout flops clear,
* zc_done set. The VCO ring starts one stage before the CKV edge, and the
* driver's charge reservoir at its working level.
.ic v(xdut.xlogic.q)=0 v(xdut.xlogic.q_n)={vdd}
.ic v(xdut.xlogic.q_clk)=0 v(xdut.xlogic.q_clk_n)={vdd}
.ic v(xdut.xlogic.q_vco)=0 v(xdut.xlogic.q_vco_n)={vdd}
.ic v(xdut.xlogic.q_t1)=0 v(xdut.xlogic.q_t1_n)={vdd}
.ic v(xdut.xlogic.q_t2)=0 v(xdut.xlogic.q_t2_n)={vdd}
.ic v(xdut.xlogic.q_zc)={vdd} v(xdut.xlogic.q_zc_n)=0
.ic v(xdut.xvco.ring_1)=0 v(xdut.xvco.ring_2)={vdd} v(xdut.xvco.ring_3)=0
.ic v(xdut.xvco.ring_4)={vdd} v(xdut.xvco.ring_5)={vdd}
.ic v(xdut.xdriver.res)={0.44 * vbat}

* Gear, KLU and device bypass, steps up to 5 ns
* With steps up to the 10 ns print step, vpos at ff_hot settled 2 mV higher in
* VE and switched 2.7 % faster than with a 5 or 2 ns limit, which agree (paired
* runs in the simulation cost document). itl1 gives the operating point more
* Newton iterations before it falls back to gmin stepping.
.option method=gear klu bypass=1 itl1=400
.tran 10n {tstop} 0 5n

.control
* Find VPOS where the n1 switch carries no current
* Two starting points, 5 mV apart, each solved as the transient's operating point
* with the initial conditions above, give the secant. The source then moves there,
* at most 50 mV from the code's nominal, plus the bench's dvpos, the part of the
* steady level that switching adds and the operating point cannot see.
* Device bypass stays off through the operating points, because with it one
* could fall back to gmin stepping and end with the logic half-way; the run
* stops at 5 ns to turn it on.
option bypass=0
tran 1p 2p
let vpos_source = @vvpos0[dc]
let n1_current = vn1_sense#branch[0]
set vpos_a = "$&vpos_source"
set in1_a = "$&n1_current"
alter @vvpos0[dc] = $vpos_a + 5e-3
tran 1p 2p
let n1_current = vn1_sense#branch[0]
set in1_b = "$&n1_current"
let vpos_step = -5e-3 * $in1_a / ($in1_b - $in1_a)
if vpos_step > 0.05
  let vpos_step = 0.05
end
if vpos_step < -0.05
  let vpos_step = -0.05
end
let vpos_step = vpos_step + dvpos
set vpos_step = "$&vpos_step"
alter @vvpos0[dc] = $vpos_a + $vpos_step
echo "start: VPOS source $vpos_a V moved by $vpos_step V (n1 switch $in1_a A, $in1_b A at +5 mV)"
save xdut.on xdut.ve vpos vcap vbat_pin vibat#branch vdd_pin vivdd#branch viload#branch vnom
save clk xdut.ckv xdut.xlogic.q_clk xdut.xlogic.q_vco xdut.xlogic.clear_b xdut.xea.n1
save xdut.lson xdut.xzcd.cg_bias xdut.xzcd.cg_out xdut.xzcd.gain_mid xdut.xzcd.gain_out xdut.ib_zcd xdut.xzcd.na_mid xdut.xzcd.pa xdut.xzcd.pb
save xdut.xzcd.pref xdut.xzcd.rd xdut.xzcd.ref_c xdut.xzcd.sd xdut.xzcd.sm xdut.xzcd.sw_c xdut.xzcd.trip xdut.zc xdut.xzcd.zc_b
stop when time > 5n
run
option bypass=1
delete all
resume
let on = v(xdut.on)
let ve = v(xdut.ve)
let vbat = v(vbat_pin)
let ibat = i(vibat)
let vdd = v(vdd_pin)
let ivdd = i(vivdd)
let iload = i(viload)
let ckv = v(xdut.ckv)
let q_clk = v(xdut.xlogic.q_clk)
let q_vco = v(xdut.xlogic.q_vco)
let clear_b = v(xdut.xlogic.clear_b)
let n1 = v(xdut.xea.n1)
* ZCD nets, for the stress on its 1.8 V devices
let zcd_arm = v(xdut.lson)
let zcd_cg_bias = v(xdut.xzcd.cg_bias)
let zcd_cg_out = v(xdut.xzcd.cg_out)
let zcd_gain_mid = v(xdut.xzcd.gain_mid)
let zcd_gain_out = v(xdut.xzcd.gain_out)
let zcd_ib = v(xdut.ib_zcd)
let zcd_na_mid = v(xdut.xzcd.na_mid)
let zcd_pa = v(xdut.xzcd.pa)
let zcd_pb = v(xdut.xzcd.pb)
let zcd_pref = v(xdut.xzcd.pref)
let zcd_rd = v(xdut.xzcd.rd)
let zcd_ref_c = v(xdut.xzcd.ref_c)
let zcd_sd = v(xdut.xzcd.sd)
let zcd_sm = v(xdut.xzcd.sm)
let zcd_sw_c = v(xdut.xzcd.sw_c)
let zcd_trip = v(xdut.xzcd.trip)
let zcd_zc = v(xdut.zc)
let zcd_zc_b = v(xdut.xzcd.zc_b)
set wr_singlescale
set wr_vecnames
wrdata waves.txt on ve vpos vcap vbat ibat vdd ivdd iload vnom clk ckv q_clk q_vco clear_b n1 zcd_arm zcd_cg_bias zcd_cg_out zcd_gain_mid zcd_gain_out zcd_ib zcd_na_mid zcd_pa zcd_pb zcd_pref zcd_rd zcd_ref_c zcd_sd zcd_sm zcd_sw_c zcd_trip zcd_zc zcd_zc_b
rusage all
.endc
