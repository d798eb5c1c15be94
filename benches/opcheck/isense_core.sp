isense_core operating point
VDD vdd 0 {vdd}
VBAT vbat 0 {vbat}
VSW sw 0 {vbat - 0.05}
VE ve 0 0.45
IB vdd ib 5u
XCELL vbat vdd 0 sw 0 ve vc vc0 cmp ib isense_core
