blanking time
* supplies and bias
VDD vdd 0 {vdd}
VBAT vbat 0 {vbat}
RBAT vbat 0 100k
IB vdd ib 5u

* latch output: a 1 us pulse, a 25 ns pulse, then a pulse after 125 ns off
VON onsrc 0 pwl(0 0 100n 0 102n {vdd} 1.1u {vdd} 1.102u 0 1.2u 0 1.202u {vdd} 1.225u {vdd} 1.227u 0 1.35u 0 1.352u {vdd} 1.6u {vdd} 1.602u 0)
RON onsrc on 1k

XDUT vdd 0 on blank ib blank

* one standard-cell input plus wire
CL blank 0 22f

.save v(vdd) v(on) v(blank)
.tran 0.2n 1.7u
.control
run
let hv = 0.5*v(vdd)[0]

* first pulse
meas tran ton1 when v(on)=$&hv rise=1
meas tran tb1 when v(blank)=$&hv rise=1
meas tran tbf1 when v(blank)=$&hv fall=1
let blank_ns = (tbf1 - ton1)*1e9
let blank_rise_ns = (tb1 - ton1)*1e9

* short pulse, BLANK must follow ON down
meas tran toff2 when v(on)=$&hv fall=2
meas tran tbf2 when v(blank)=$&hv fall=2
let blank_reset_ns = (tbf2 - toff2)*1e9

* pulse after a short off time
meas tran ton3 when v(on)=$&hv rise=3
meas tran tbf3 when v(blank)=$&hv fall=3
let blank_short_off_ns = (tbf3 - ton3)*1e9

* BLANK while ON is low
meas tran blank_low_max max v(blank) from=1.13u to=1.19u
let blank_off_mv = blank_low_max*1e3

echo "blank_ns = $&blank_ns"
echo "blank_rise_ns = $&blank_rise_ns"
echo "blank_reset_ns = $&blank_reset_ns"
echo "blank_short_off_ns = $&blank_short_off_ns"
echo "blank_off_mv = $&blank_off_mv"
.endc
.end
