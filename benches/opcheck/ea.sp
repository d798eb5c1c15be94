ea operating point
VDD vdd 0 {vdd}
VREF vref 0 1.2
VFB fb 0 1.2
VC0 vc0 0 0.2
IB vdd ib 5u
XCELL vdd 0 vref fb ve vc0 0 0 ib ea
