spwm_logic set, selector, guard and skip
.include cells/spwm_logic.sp

* supplies
vvdd vdd 0 {vdd}
vvbat vbat 0 {vbat}
rvbat vbat 0 10k

* clocks through 50 ohm, 2 ns edges
vclk clk_src 0 pulse(0 {vdd} 0.3u 2n 2n 498n 1u)
rclk clk_src clk 50
* VCO stand-in: 400 kHz to 12 us, 2.5 MHz to 24 us, stopped after
vckv ckv_src 0 pwl(0 0
+ 0.5u 0 0.502u {vdd} 1.75u {vdd} 1.752u 0 3.0u 0 3.002u {vdd} 4.25u {vdd} 4.252u 0
+ 5.5u 0 5.502u {vdd} 6.75u {vdd} 6.752u 0 8.0u 0 8.002u {vdd} 9.25u {vdd} 9.252u 0
+ 10.5u 0 10.502u {vdd} 11.75u {vdd} 11.752u 0
+ 12.0u 0 12.002u {vdd} 12.2u {vdd} 12.202u 0 12.4u 0 12.402u {vdd} 12.6u {vdd} 12.602u 0
+ 12.8u 0 12.802u {vdd} 13.0u {vdd} 13.002u 0 13.2u 0 13.202u {vdd} 13.4u {vdd} 13.402u 0
+ 13.6u 0 13.602u {vdd} 13.8u {vdd} 13.802u 0 14.0u 0 14.002u {vdd} 14.2u {vdd} 14.202u 0
+ 14.4u 0 14.402u {vdd} 14.6u {vdd} 14.602u 0 14.8u 0 14.802u {vdd} 15.0u {vdd} 15.002u 0
+ 15.2u 0 15.202u {vdd} 15.4u {vdd} 15.402u 0 15.6u 0 15.602u {vdd} 15.8u {vdd} 15.802u 0
+ 16.0u 0 16.002u {vdd} 16.2u {vdd} 16.202u 0 16.4u 0 16.402u {vdd} 16.6u {vdd} 16.602u 0
+ 16.8u 0 16.802u {vdd} 17.0u {vdd} 17.002u 0 17.2u 0 17.202u {vdd} 17.4u {vdd} 17.402u 0
+ 17.6u 0 17.602u {vdd} 17.8u {vdd} 17.802u 0 18.0u 0 18.002u {vdd} 18.2u {vdd} 18.202u 0
+ 18.4u 0 18.402u {vdd} 18.6u {vdd} 18.602u 0 18.8u 0 18.802u {vdd} 19.0u {vdd} 19.002u 0
+ 19.2u 0 19.202u {vdd} 19.4u {vdd} 19.402u 0 19.6u 0 19.602u {vdd} 19.8u {vdd} 19.802u 0
+ 20.0u 0 20.002u {vdd} 20.2u {vdd} 20.202u 0 20.4u 0 20.402u {vdd} 20.6u {vdd} 20.602u 0
+ 20.8u 0 20.802u {vdd} 21.0u {vdd} 21.002u 0 21.2u 0 21.202u {vdd} 21.4u {vdd} 21.402u 0
+ 21.6u 0 21.602u {vdd} 21.8u {vdd} 21.802u 0 22.0u 0 22.002u {vdd} 22.2u {vdd} 22.202u 0
+ 22.4u 0 22.402u {vdd} 22.6u {vdd} 22.602u 0 22.8u 0 22.802u {vdd} 23.0u {vdd} 23.002u 0
+ 23.2u 0 23.202u {vdd} 23.4u {vdd} 23.402u 0 23.6u 0 23.602u {vdd} 23.8u {vdd} 23.802u 0)
rckv ckv_src ckv 1k
cckv ckv 0 2p

* logic pins through 1 kohm, 2 ns edges
* FORCE_PWM from 24 us; skip (CMP held high) 36 to 44 us; no zero crossing from 44 us
ven en_src 0 pwl(0 0 1u 0 1.002u {vdd})
ren en_src en 1k
cen en 0 2p
vbok bok_src 0 {vdd}
rbok bok_src bias_ok 1k
vforce force_src 0 pwl(0 0 24u 0 24.002u {vdd})
rforce force_src force 1k
cforce force 0 2p
vskip skip 0 pwl(0 0 36u 0 36.002u 1 44u 1 44.002u 0)
vnozc nozc 0 pwl(0 0 44u 0 44.002u 1)
vdim2 dim2 0 {vdd}
vdim1 dim1 0 0
vdim0 dim0 0 {vdd}

* plant stand-in: current follows ON 10 ns late, peak 150 ns after, zero 150 ns after ON falls
bcopy on_copy 0 v = v(xdut_on)
rlate on_copy on_late 1k
clate on_late 0 10p
bsharp on_sharp 0 v = {vdd} * 0.5 * (1 + tanh(40 * (v(on_late) - 0.5 * {vdd})))
rpeak on_sharp peak_d 1k
cpeak peak_d 0 200p
bcmp cmp_src 0 v = {vdd} * max(v(skip), 0.5 * (1 + tanh(40 * (v(peak_d) - 0.5 * {vdd}))))
rcmp cmp_src cmp 1k
ccmp cmp 0 2p
bzc zc_src 0 v = {vdd} * (1 - v(nozc)) * 0.25 * (1 - tanh(40 * (v(peak_d) - 0.3 * {vdd}))) * (1 - tanh(40 * (v(on_sharp) - 0.5 * {vdd})))
rzc zc_src zc 1k
czc zc 0 2p
* blanking stand-in, 50 ns from ON
rblank_d on_copy blank_d 1k
cblank_d blank_d 0 70p
bblank blank_src 0 v = {vdd} * 0.25 * (1 + tanh(40 * (v(on_copy) - 0.5 * {vdd}))) * (1 - tanh(40 * (v(blank_d) - 0.5 * {vdd})))
rblank blank_src blank 1k
cblank blank 0 2p

xdut vdd 0 clk ckv force en bias_ok cmp blank zc dim2 dim1 dim0
+ xdut_on ls park vco_en sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 spwm_logic
* next-stage loads and wire
con xdut_on 0 30f
cls ls 0 20f

.option method=gear trtol=1
.tran 5n 56u
.control
save xdut_on vdd xdut.set sel5 sel0
run
let on = v(xdut_on)
let set = v(xdut.set)
let vdd = v(vdd)
let sel5v = v(sel5)
let sel0v = v(sel0)
set wr_singlescale
set wr_vecnames
wrdata waves.txt on set vdd
meas tran sel5_v find sel5v at=50u
meas tran sel0_v find sel0v at=50u
echo "sel5_v = $&sel5_v"
echo "sel0_v = $&sel0_v"
.endc
.end
