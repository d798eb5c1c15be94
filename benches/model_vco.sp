model VCO law, biased by the bias cell, VE stepped above VC0
.include cells/spwm_logic.sp

* supplies
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Cdd vdd 0 100n
Vbat vbat 0 {vbat}

* bias cell, its unused outputs into the rail
Xbias vdd 0 ib_ea ib_sense ib_ramp ib_blank ib_vco ib_zcd bias_ok bias
Vib_ea ib_ea 0 0
Vib_ramp ib_ramp 0 0
Vib_blank ib_blank 0 0
Vib_zcd ib_zcd 0 0

* sense core for VC0, PMOS off
Vsw sw_src 0 2.5
Rsw sw_src sw 1k
Xsense vbat vdd 0 sw vbat ve vc vc0 cmp ib_sense isense_core
Cw_vc vc 0 30f
Cw_cmp cmp 0 22f

* VE steps of 0.15, 0.20, 0.25, 0.30 and 0.35 V above VC0
Vstep step 0 pwl(0 0.15 7u 0.15 7.01u 0.20 14u 0.20 14.01u 0.25 18u 0.25 18.01u 0.30 21u 0.30 21.01u 0.35 23u 0.35)
Bve ve_src 0 v = v(vc0) + v(step)
Rve ve_src ve 1k
Cw_ve ve 0 40f

* VCO enabled at 50 ns, CKV into a selector flop
Ven en_src 0 pwl(0 0 50n 0 52n {vdd})
Ren en_src en 1k
Xvco vdd 0 ve vc0 en ckv ib_vco vco
Cw_ckv ckv 0 20f
Xff vdd 0 ckv 0 vdd vdd ff_q ff_qn spwm_dff

.option method=gear
.control
save v(ckv) v(vc0) v(ve) v(step)
tran 2n 23u 0 2n
set wr_singlescale
set wr_vecnames
let ckv = v(ckv)
let vc0 = v(vc0)
let ve = v(ve)
let step = v(step)
wrdata vco_waves.txt ckv vc0 ve step
rusage totcputime
.endc
.end
