vco operating point
VDD vdd 0 {vdd}
VE ve 0 0.38
VC0 vc0 0 0.2
IB vdd ib 5u
XCELL vdd 0 ve vc0 0 ckv ib vco
