ramp slope
* supplies and bias
VDD vdd 0 {vdd}
VBAT vbat 0 {vbat}
IBR vdd ibr 5u
IBS vdd ibs 5u

* latch output, 1 us high
VON onsrc 0 pulse(0 {vdd} 100n 2n 2n 1u 3u)
RON onsrc on 1k

* sense core as the load on VC, power PMOS off
VE vesrc 0 0.45
RE vesrc ve 1k
VGP gp 0 {vbat}
VSW swsrc 0 2.5
RSW swsrc sw 1k
XSENSE vbat vdd 0 sw gp ve vc vc0 cmp ibs isense_core
CCMP cmp 0 22f

XDUT vdd 0 on vc ibr ramp

.save v(vdd) v(on) v(vc) v(vc0)
.tran 0.5n 1.3u
.control
run
let hv = 0.5*v(vdd)[0]
meas tran ton when v(on)=$&hv rise=1
meas tran toff when v(on)=$&hv fall=1
meas tran va find v(vc) at=400n
meas tran vb find v(vc) at=1000n
meas tran vbase find v(vc0) at=1000n
let slope_v = (vb - va)/0.6
let slope_a_per_us = slope_v/1.5

* clearing time, VC back within 5 mV of VC0
let vclear = vbase + 5m
meas tran tclr when v(vc)=$&vclear fall=1 from=$&toff
let clear_ns = (tclr - toff)*1e9
echo "slope_a_per_us = $&slope_a_per_us"
echo "clear_ns = $&clear_ns"
.endc
.end
