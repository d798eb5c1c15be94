power_stage operating point
VBAT vbat 0 {vbat}
VGP gp 0 {vbat}
VGN gn 0 {vbat}
RLOAD sw vpos 10
VPOS vpos 0 2.5
XCELL vbat 0 sw gp gn power_stage
