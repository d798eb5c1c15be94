* akispwm board and bench sources
.include cells/akispwm.sp
.include cells/spwm_logic.sp

* battery, 0.15 ohm, 10 uF at the pin
vbat_src bat_src 0 {vbat}
rbat bat_src bat_node 0.15
cbat bat_node bat_esr 10u
rbat_esr bat_esr 0 10m
vibat bat_node vbat_pin 0

* core rail, 1 ohm, 100 nF at the pin
vvdd_src vdd_src 0 {vdd}
rvdd vdd_src vdd_node 1
cvdd vdd_node 0 100n
vivdd vdd_node vdd_pin 0

* buffered reference
vref_src ref_src 0 1.2
rref ref_src vref 1k

* 1 MHz clock, 50 ohm, 2 ns edges
vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_src clk 50

* logic pins, 1 kohm, 2 ns edges
.param dim2 = {floor(code / 4)}
.param dim1 = {floor(code / 2) - 2 * floor(code / 4)}
.param dim0 = {code - 2 * floor(code / 2)}
vdim2 dim2_src 0 {vdd * dim2}
rdim2 dim2_src dim2 1k
vdim1 dim1_src 0 {vdd * dim1}
rdim1 dim1_src dim1 1k
vdim0 dim0_src 0 {vdd * dim0}
rdim0 dim0_src dim0 1k
vforce force_src 0 {vdd * force}
rforce force_src force 1k
ven en_src 0 pwl(0 {vdd * en_start} {en_time} {vdd * en_start} {en_time + 2n} {vdd})
ren en_src en 1k

* nominal output of the code, read by the measurement
vnom vnom 0 {2.0 + 0.1 * code}

xdut vbat_pin 0 vdd_pin 0 sw vpos vref clk dim2 dim1 dim0 force en akispwm

* inductor: DCR in series, core loss across
lout sw l_mid 4.7u
rcore sw l_mid 590
rdcr l_mid vpos 0.2

* output capacitor with ESR
cout vcap 0 10u
resr vpos vcap 10m

* load through an ammeter
viload vpos load_node 0
iload load_node 0 {iload}
