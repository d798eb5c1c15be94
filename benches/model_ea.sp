model error amplifier, network and ladder AC by code
* The deck that runs it sets ve_dc, the level of VE in the AC runs.

* supplies
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Cdd vdd 0 100n
Vbat vbat 0 {vbat}

* bias cell, its unused outputs into the rail
Xbias vdd 0 ib_ea ib_sense ib_ramp ib_blank ib_vco ib_zcd bias_ok bias
Vib_ramp ib_ramp 0 0
Vib_blank ib_blank 0 0
Vib_zcd ib_zcd 0 0

* VPOS drive with the AC source, ladder and tap select
Vpos vpos 0 dc 2.5 ac 1
Xladder vpos 0 vdd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 fb fb_ladder
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vsel4 sel4 0 0
Vsel5 sel5 0 {vdd}
Vsel6 sel6 0 0
Vsel7 sel7 0 0

* buffered reference and park released
Vref ref_src 0 1.2
Rref ref_src vref 1k
Vpark park 0 0

* error amplifier, loaded by the comparator and the VCO as in the converter
Xea vdd 0 vref fb ve vc0 park 0 ib_ea ea
Vsw sw_src 0 2.5
Rsw sw_src sw 1k
Xsense vbat vdd 0 sw vbat ve vc vc0 cmp ib_sense isense_core
Xvco vdd 0 ve vc0 vdd ckv ib_vco vco
Cw_ve ve 0 40f
Cw_vc0 vc0 0 40f
Cw_fb fb 0 20f
Cw_vc vc 0 30f
Cw_cmp cmp 0 22f
Cw_ckv ckv 0 20f

* Close the DC loop only
* The network passes no DC. A 1 Mohm path from VE to FB through 1 GH, with
* a current into FB, holds VE at ve_dc and is open in the AC sweep.
Ldc ve dc_mid 1G
Rdc dc_mid fb 1meg
Idc vdd fb {(1.2 - ve_dc) / 1meg}

.csparam vdd_level = {vdd}
.control
save v(vpos) v(fb) v(ve) v(vref) i(vpos)
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7
  let vpos_level = 2.0 + 0.1 * $code
  alter vpos dc = $&vpos_level
  alter vsel5 dc = 0
  alter vsel$code dc = $&vdd_level
  op
  let rtop = (v(vpos) - v(fb)) / abs(i(vpos))
  echo "ea_code$code: VE $&v(ve) V, FB $&v(fb) V, Rtop $&rtop ohm"
  echo "rtop_$code = $&rtop"
  ac dec 20 10 100meg
  let h_re = real(v(ve) / v(vpos))
  let h_im = imag(v(ve) / v(vpos))
  let a_re = real(v(ve) / (v(vref) - v(fb)))
  let a_im = imag(v(ve) / (v(vref) - v(fb)))
  wrdata ea_ac_$code h_re h_im a_re a_im
  alter vsel$code dc = 0
  destroy all
end
.endc
.end
