peak_limit upper VE clamp against the sense gain, biased by the bias cell

* Supplies
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Cdd vdd 0 100n
Vbat vbat 0 {vbat}

* Bias cell, its unused outputs into the rail
* The second EA takes ib_vco, a copy of ib_ea.
Xbias vdd 0 ib_ea ib_sense ib_ramp ib_blank ib_vco ib_zcd bias_ok bias
Vib_ramp ib_ramp 0 0
Vib_blank ib_blank 0 0
Vib_zcd ib_zcd 0 0

* Power PMOS on, NMOS off, and the inductor current as a sink on SW
Vgp gp 0 0
Vgn gn 0 0
Xpower vbat 0 sw gp gn power_stage
Iload sw 0 100m
Vsw sw_src 0 2.5
Rsw sw_src sw_r 1k
Vsw_sense sw_r sw 0

* Sense core, its comparator reading the EA's output
Xsense vbat vdd 0 sw gp ve vc vc0 cmp ib_sense isense_core
Cw_vc vc 0 30f
Cw_cmp cmp 0 22f

* EA with FB pulled 0.2 V under VREF, so VE sits on its upper clamp
* VREF is the bandgap pin behind 1 kohm.
Vref vref_src 0 1.2
Rref vref_src vref 1k
Vfb fb 0 1.0
Vpark park 0 0
Xea vdd 0 vref fb ve vc0 park 0 ib_ea ea

* Second EA with VE forced, for the clamp's knee
* The clamp pair and its mirror read VE alone, so a source on VE sets the
* level without closing a loop around the amplifier.
Vve_knee ve_held 0 0.4
Xknee vdd 0 vref vref ve_held vc0 park 0 ib_vco ea

.control
save v(ve) v(vc) v(vc0) v(xea.lh) v(xea.lv) v(xea.vx) v(xea.lt) v(xea.lp) v(xea.ll) i(vsw_sense) i(vref)
save v(ve_held) v(xknee.uc) @m.xknee.xmud.msky130_fd_pr__nfet_01v8_lvt[id]

* Take the clamp level and VC at 100 mA
op
let ipmos = 100m + i(vsw_sense)
set ipmos_a = "$&ipmos"
set vc_a = "$&v(vc)"
set ve_clamp = "$&v(ve)"
set vc0_node = "$&v(vc0)"
set h_node = "$&v(xea.lh)"
let ratio_p = v(xea.lp) / v(xea.lt)
let ratio_l = v(xea.ll) / v(xea.lt)
let iref_na = -i(vref) * 1e9
echo "peak_limit: VE on the clamp $ve_clamp V, H $h_node V, VC0 $vc0_node V"
echo "peak_limit: P / VC0 $&ratio_p, L / VC0 $&ratio_l, VREF pin draws $&iref_na nA"
echo "peak_limit: lv $&v(xea.lv) V, vx $&v(xea.vx) V"

* Take VC at 300 mA for the sense gain near the limit
alter iload dc = 300m
op
let ipmos = 300m + i(vsw_sense)
set ipmos_b = "$&ipmos"
set vc_b = "$&v(vc)"
let gain = ($vc_b - $vc_a) / ($ipmos_b - $ipmos_a)
let clamp_above_vc0 = $ve_clamp - $vc0_node
let offset = $h_node - $vc0_node
let limit = clamp_above_vc0 / gain
echo "sense_gain_v_per_a = $&gain"
echo "vc0_v = $vc0_node"
echo "clamp_v = $ve_clamp"
echo "clamp_above_vc0_v = $&clamp_above_vc0"
echo "h_above_vc0_v = $&offset"
echo "peak_limit_a = $&limit"

* Sweep the held VE through H and find where the clamp draws 10 nA
alter iload dc = 100m
let knee_start = $h_node - 0.15
let knee_stop = $h_node + 0.02
* Each point falls back to gmin stepping, so the sweep takes 5 mV steps and
* the knee is interpolated on the logarithm of the clamp current, which is
* exponential in VE there.
dc vve_knee $&knee_start $&knee_stop 5m
print v(ve_held) @m.xknee.xmud.msky130_fd_pr__nfet_01v8_lvt[id] v(xknee.uc) > knee_curve.txt
let iclamp = @m.xknee.xmud.msky130_fd_pr__nfet_01v8_lvt[id]
let level = log10(abs(iclamp) + 1e-18)
let held = v(ve_held)
let points = length(level)
let index = 1
let knee_v = -1
while index < points
  if level[index] >= -8
    if level[index - 1] < -8
      let fraction = (-8 - level[index - 1]) / (level[index] - level[index - 1])
      let knee_v = held[index - 1] + fraction * (held[index] - held[index - 1])
    end
    let index = points
  end
  let index = index + 1
end
if knee_v < 0
  echo "peak_limit: error: the clamp current does not cross 10 nA in the sweep"
else
  let knee_above_vc0 = knee_v - $vc0_node
  echo "knee_above_vc0_v = $&knee_above_vc0"
end
.endc
.end
