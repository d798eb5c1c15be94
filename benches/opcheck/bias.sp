bias operating point
VDD vdd 0 {vdd}
XCELL vdd 0 ib_ea ib_sense ib_ramp ib_blank ib_vco ib_zcd bias_ok bias
VEA ib_ea 0 0.6
VSE ib_sense 0 0.6
VRA ib_ramp 0 0.6
VBL ib_blank 0 0.6
VVC ib_vco 0 0.6
VZC ib_zcd 0 0.6
