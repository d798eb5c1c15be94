driver operating point
VDD vdd 0 {vdd}
VBAT vbat 0 {vbat}
VLS ls 0 {vdd}
XCELL vbat 0 vdd 0 0 ls gp gn lson driver
