zcd_trip
* the logic block, for its flip-flop as the load
.include cells/spwm_logic.sp

* battery and core rail
VBAT bat 0 {vbat}
RBAT bat vb 0.15
CBAT vb cbat_esr 10u
RBAT_ESR cbat_esr 0 10m
VDD vdd_src 0 {vdd}
RVDD vdd_src vdd 1
CVDD vdd 0 100n
IBIAS vdd ib 5u

* one 400 ns high-side pulse
VHS hs_src 0 pwl(0 0 20n 0 22n {vdd} 420n {vdd} 422n 0)
RHS hs_src hs 1k

* logic stand-in: LS follows the end of HS and drops once the ZC flop has set
* Dropped at ZC itself, LS ended the ZC pulse before the flop had latched,
* which the logic never does (its LS waits for q_zc).
BLS ls_src 0 v = (time > 420n && v(q_zc) < {vdd/2}) ? {vdd} : 0
RLS ls_src ls 1k
CLS ls 0 1p

XDRV vb 0 vdd 0 hs ls gp gn lson driver
XPWR vb 0 sw gp gn power_stage
XZCD vdd 0 sw 0 lson zc ib zcd
CZC zc 0 20f

* load ZC with the logic's ZC flip-flop (spwm_dff), cleared at the start
VCLR clr_src 0 pwl(0 0 10n 0 11n {vdd})
RCLR clr_src clr_b 1k
XFZC vdd 0 zc vdd clr_b vdd q_zc q_zc_b spwm_dff

* inductor with core loss, output capacitor precharged to VPOS
VIL sw sw_l 0
LOUT sw_l lx 4.7u
RCORE sw_l lx 590
RDCR lx vpos 0.2
RCOUT_ESR vpos cout_int 10m
COUT cout_int 0 10u
.ic v(vpos)=2.5 v(cout_int)=2.5 v(lx)=2.5

* drive a second detector from its own SW source
* SW is held at -1.4 V for 60 ns as in a long dead time, then crosses zero slowly while armed.
VSWN swn_src 0 pwl(0 2.5 100n 2.5 101n -1.4 161n -1.4 162n -0.03 400n 0.02 401n 2.5)
RSWN swn_src swn 1
VARMN armn_src 0 pwl(0 0 170n 0 171n {vdd} 395n {vdd} 396n 0)
RARMN armn_src armn 1k
CARMN armn 0 20f
IBIASN vdd ibn 5u
XZCDN vdd 0 swn 0 armn zcn ibn zcd
CZCN zcn 0 20f

.save v(gn) v(zc) v(vb) v(sw) i(VIL) v(vdd) v(q_zc) v(lson) v(swn) v(armn) v(zcn) v(ib) v(ibn)
.save v(xzcd.pref) v(xzcd.pa) v(xzcd.pb) v(xzcd.gain_out) v(xzcd.cg_bias) v(xzcd.cg_out) v(xzcd.sw_c) v(xzcd.ref_c)
.save v(xzcd.sd) v(xzcd.sm) v(xzcd.rd) v(xzcd.gain_mid) v(xzcd.trip) v(xzcd.zc_b) v(xzcd.na_mid)
.save v(xzcdn.pref) v(xzcdn.pa) v(xzcdn.pb) v(xzcdn.gain_out) v(xzcdn.cg_bias) v(xzcdn.cg_out) v(xzcdn.sw_c) v(xzcdn.ref_c)
.save v(xzcdn.sd) v(xzcdn.sm) v(xzcdn.rd) v(xzcdn.gain_mid) v(xzcdn.trip) v(xzcdn.zc_b) v(xzcdn.na_mid)
.option method=gear

.control
tran 0.1n 900n

* measure the trip on the power stage
meas tran vb_lvl find v(vb) at=10n
meas tran vdd_lvl find v(vdd) at=10n
let mid = vb_lvl * 0.5
let il = i(VIL)
meas tran t_gn_off when v(gn)=$&mid fall=1
meas tran il_off find il at=t_gn_off
let zc_mid = vdd_lvl * 0.5
let zc_lo = vdd_lvl * 0.1
let zc_hi = vdd_lvl * 0.9
meas tran t_zc when v(zc)=$&zc_mid rise=1
meas tran il_zc find il at=t_zc
let trip_ma = abs(il_off) * 1e3
let trip_signed_ma = il_off * 1e3
let zc_signed_ma = il_zc * 1e3
let delay_ns = (t_gn_off - t_zc) * 1e9
echo "trip_ma = $&trip_ma"
echo "trip_signed_ma = $&trip_signed_ma"
echo "zc_signed_ma = $&zc_signed_ma"
echo "delay_ns = $&delay_ns"

* measure the ZC pulse and its clock edge
meas tran t_zc_lo when v(zc)=$&zc_lo rise=1
meas tran t_zc_hi when v(zc)=$&zc_hi rise=1
meas tran t_zc_fall when v(zc)=$&zc_mid fall=1
meas tran zc_peak max v(zc)
meas tran q_end find v(q_zc) at=890n
let zc_edge_ns = (t_zc_hi - t_zc_lo) * 1e9
let zc_width_ns = (t_zc_fall - t_zc) * 1e9
let zc_swing_pct = zc_peak / vdd_lvl * 100
let zc_clocked = q_end gt zc_mid
echo "zc_edge_ns = $&zc_edge_ns"
echo "zc_width_ns = $&zc_width_ns"
echo "zc_swing_pct = $&zc_swing_pct"
echo "zc_clocked = $&zc_clocked"

* check the second detector stays quiet below ground
meas tran zcn_early max v(zcn) from=100n to=230n
meas tran swn_min min v(swn)
let zcn_false = zcn_early gt zc_mid
echo "swn_min_v = $&swn_min"
echo "zcn_false = $&zcn_false"

* name the nodes of both detectors
let a_vss = 0 * v(vdd)
let a_vdd = v(vdd)
let a_sw = v(sw)
let a_arm = v(lson)
let a_zc = v(zc)
let a_ib = v(ib)
let a_pref = v(xzcd.pref)
let a_pa = v(xzcd.pa)
let a_pb = v(xzcd.pb)
let a_gain_out = v(xzcd.gain_out)
let a_cg_bias = v(xzcd.cg_bias)
let a_cg_out = v(xzcd.cg_out)
let a_sw_c = v(xzcd.sw_c)
let a_ref_c = v(xzcd.ref_c)
let a_sd = v(xzcd.sd)
let a_rd = v(xzcd.rd)
let a_gain_mid = v(xzcd.gain_mid)
let a_trip = v(xzcd.trip)
let a_zc_b = v(xzcd.zc_b)
let a_na_mid = v(xzcd.na_mid)
let a_sm = v(xzcd.sm)
let b_vss = 0 * v(vdd)
let b_vdd = v(vdd)
let b_sw = v(swn)
let b_arm = v(armn)
let b_zc = v(zcn)
let b_ib = v(ibn)
let b_pref = v(xzcdn.pref)
let b_pa = v(xzcdn.pa)
let b_pb = v(xzcdn.pb)
let b_gain_out = v(xzcdn.gain_out)
let b_cg_bias = v(xzcdn.cg_bias)
let b_cg_out = v(xzcdn.cg_out)
let b_sw_c = v(xzcdn.sw_c)
let b_ref_c = v(xzcdn.ref_c)
let b_sd = v(xzcdn.sd)
let b_rd = v(xzcdn.rd)
let b_gain_mid = v(xzcdn.gain_mid)
let b_trip = v(xzcdn.trip)
let b_zc_b = v(xzcdn.zc_b)
let b_na_mid = v(xzcdn.na_mid)
let b_sm = v(xzcdn.sm)

* list the 1.8 V devices as name, drain, gate, source, bulk
set devices = ( XNB ib ib vss vss XNR pref ib vss vss XPR pref pref vdd vdd )
set devices = ( $devices XPA pa pref vdd vdd XPB pb pref vdd vdd XPC gain_out pref vdd vdd )
set devices = ( $devices XPAK cg_bias cg_bias pa pa XPBK cg_out cg_bias pb pb )
set devices = ( $devices XLS vss vss sw_c vss XLR vss vss ref_c vss )
set devices = ( $devices XMR rd cg_bias ref_c vss XMS sd cg_bias sw_c vss )
set devices = ( $devices XMRK cg_bias cg_bias rd vss XMSK sm cg_bias sd vss )
set devices = ( $devices XMG gain_mid cg_out vss vss XMGK gain_out vdd gain_mid vss )
set devices = ( $devices XIG_P trip gain_out vdd vdd XIG_N trip gain_out vss vss )
set devices = ( $devices XNA_P1 zc_b arm vdd vdd XNA_P2 zc_b trip vdd vdd )
set devices = ( $devices XNA_N1 zc_b trip na_mid vss XNA_N2 na_mid arm vss vss )
set devices = ( $devices XZO_P zc zc_b vdd vdd XZO_N zc zc_b vss vss )

* find the largest terminal voltage over the run
let zcd_vmax_v = 0
set vmax_device = none
set vmax_terminals = none
set vmax_detector = none
foreach inst a b
  echo "checking terminal voltages of detector $inst"
  let field = 0
  foreach word $devices
    let field = field + 1
    if field = 1
      set dev = $word
    end
    if field = 2
      set nd = $word
    end
    if field = 3
      set ng = $word
    end
    if field = 4
      set ns = $word
    end
    if field = 5
      set nb = $word
      let field = 0
      let span = vecmax(abs({$inst}_{$nd} - {$inst}_{$ng}))
      if span gt zcd_vmax_v
        let zcd_vmax_v = span
        set vmax_device = $dev
        set vmax_terminals = drain-gate
        set vmax_detector = $inst
      end
      let span = vecmax(abs({$inst}_{$ng} - {$inst}_{$ns}))
      if span gt zcd_vmax_v
        let zcd_vmax_v = span
        set vmax_device = $dev
        set vmax_terminals = gate-source
        set vmax_detector = $inst
      end
      let span = vecmax(abs({$inst}_{$nd} - {$inst}_{$ns}))
      if span gt zcd_vmax_v
        let zcd_vmax_v = span
        set vmax_device = $dev
        set vmax_terminals = drain-source
        set vmax_detector = $inst
      end
      let span = vecmax(abs({$inst}_{$ns} - {$inst}_{$nb}))
      if span gt zcd_vmax_v
        let zcd_vmax_v = span
        set vmax_device = $dev
        set vmax_terminals = source-bulk
        set vmax_detector = $inst
      end
      let span = vecmax(abs({$inst}_{$nd} - {$inst}_{$nb}))
      if span gt zcd_vmax_v
        let zcd_vmax_v = span
        set vmax_device = $dev
        set vmax_terminals = drain-bulk
        set vmax_detector = $inst
      end
    end
  end
end
meas tran sw_c_min min v(xzcd.sw_c)
meas tran swn_c_min min v(xzcdn.sw_c)
let zcd_vmax_over_vdd_v = zcd_vmax_v - vdd_lvl
echo "zcd_vmax_v = $&zcd_vmax_v"
echo "zcd_vmax_over_vdd_v = $&zcd_vmax_over_vdd_v"
echo "zcd_vmax_device: $vmax_device $vmax_terminals, detector $vmax_detector (a on the power stage, b on the -1.4 V source)"
echo "sw_c_min_v = $&sw_c_min"
echo "swn_c_min_v = $&swn_c_min"
.endc
.end
