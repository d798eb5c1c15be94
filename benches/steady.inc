* steady-state run: the converter started by the start file, the measured nodes written for the measurement
.control
set start_saves = ( xdut.on xdut.ve vpos vcap vbat_pin vibat#branch vdd_pin vivdd#branch viload#branch vnom )
set start_saves = ( $start_saves clk xdut.ckv xdut.xlogic.q_clk xdut.xlogic.q_vco xdut.xlogic.clear_b xdut.xea.n1 )
set start_saves = ( $start_saves xdut.lson xdut.xzcd.cg_bias xdut.xzcd.cg_out xdut.xzcd.gain_mid xdut.xzcd.gain_out xdut.ib_zcd xdut.xzcd.na_mid xdut.xzcd.pa xdut.xzcd.pb )
set start_saves = ( $start_saves xdut.xzcd.pref xdut.xzcd.rd xdut.xzcd.ref_c xdut.xzcd.sd xdut.xzcd.sm xdut.xzcd.sw_c xdut.xzcd.trip xdut.zc xdut.xzcd.zc_b )
.endc

.include benches/start.inc

.control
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
