ea_loop error amplifier loop through its type-II network

* Supply the core and park the battery on a dummy load
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Cdd vdd 0 100n
Vbat vbat 0 {vbat}
Rbat vbat 0 100k

* Stand in for the bias, VC0 and the logic
Ib0 vdd ib0 5u
Ib7 vdd ib7 5u
Vc0 vc0_src 0 0.2
Rc0 vc0_src vc0 1k
Vpark park_src 0 0
Rpark park_src park 1k
Vhi hi_src 0 {vdd}
Rhi hi_src hi 1k
Vlo lo_src 0 0
Rlo lo_src lo 1k

* Code 0: VPOS 2.0 V, AC drive on VREF
Vp0 vpos0 0 2.0
Vr0 vref0_src 0 1.2 ac 1
Rr0 vref0_src vref0 1k
Xl0 vpos0 0 vdd hi lo lo lo lo lo lo lo fb0 fb_ladder
Xa0 vdd 0 vref0 fb0 ve0 vc0 park 0 ib0 ea
Cve0 ve0 0 0.2p

* Code 7: VPOS 2.7 V
Vp7 vpos7 0 2.7
Vr7 vref7_src 0 1.2 ac 1
Rr7 vref7_src vref7 1k
Xl7 vpos7 0 vdd lo lo lo lo lo lo lo hi fb7 fb_ladder
Xa7 vdd 0 vref7 fb7 ve7 vc0 park 0 ib7 ea
Cve7 ve7 0 0.2p

* Close the DC loop only
* The network passes no DC, so VE would rail. A 1 Mohm path to FB through
* 1 GH, with 0.8 uA fed into FB, holds each VE near 0.4 V and is open in
* the AC sweep.
Ldc0 ve0 dc0 1G
Rdc0 dc0 fb0 1meg
Idc0 vdd fb0 0.8u
Ldc7 ve7 dc7 1G
Rdc7 dc7 fb7 1meg
Idc7 vdd fb7 0.8u

.control
save v(vref0) v(fb0) v(ve0) v(vref7) v(fb7) v(ve7)
op
echo "ea_loop: VE at code 0 $&v(ve0) V, at code 7 $&v(ve7) V"
ac dec 40 1 1g

* Take the loop gain from the VREF drive
* The network joins VE and FB inside the cell, so the loop cannot be cut.
* With VE = A (VREF - FB), the loop gain is T = FB / (VREF - FB).
let pmmin = 1000
let gmin = 1000
let fumin = 1e12
foreach k 0 7
  let loop = v(fb$k) / (v(vref$k) - v(fb$k))
  let gain = v(ve$k) / (v(vref$k) - v(fb$k))
  let loopdb = db(loop)
  let loopph = cph(loop) * 180 / pi
  * Refer the unwrapped phase to its low-frequency value in (-180, 180], so a
  * phase past -180 at crossover gives a negative margin instead of wrapping.
  let turns = floor((loopph[0] + 180) / 360)
  let loopph = loopph - 360 * turns
  let gaindb = db(gain)
  meas ac fc$k when loopdb=0 fall=last
  let fc = fc$k
  meas ac ph$k find loopph at=$&fc
  let pm = 180 + ph$k
  meas ac fu$k when gaindb=0 fall=last
  let g0 = gaindb[0]
  echo "ea_loop: code $k crossover $&fc Hz, margin $&pm deg, gain $&g0 dB"
  if pm < pmmin
    let pmmin = pm
  end
  if g0 < gmin
    let gmin = g0
  end
  if fu$k < fumin
    let fumin = fu$k
  end
end
let gbw = fumin / 1e6
echo "pm_deg = $&pmmin"
echo "dc_gain_db = $&gmin"
echo "gbw_mhz = $&gbw"
.endc
.end
