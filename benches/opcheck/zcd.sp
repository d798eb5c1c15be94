zcd operating point
VDD vdd 0 {vdd}
VSW sw 0 -0.01
VARM arm 0 {vdd}
IB vdd ib 5u
XCELL vdd 0 sw 0 arm zc ib zcd
