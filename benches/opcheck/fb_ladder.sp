fb_ladder operating point
VDD vdd 0 {vdd}
VPOS vpos 0 2.5
VSEL5 sel5 0 {vdd}
XCELL vpos 0 vdd 0 0 0 0 0 sel5 0 0 fb fb_ladder
