* error amplifier

.subckt ea VDD VSS VREF FB VE VC0 PARK FORCE IB

* Take the bias and build the PMOS bias leg
* W/L = 8 holds IB near 0.6 V, so the 15 uA sink M7 still saturates at VE = 0.2 V.
XMB0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB1 pbias IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Input stage
* 10 uA tail. The 40 um2 pair runs near weak inversion for gm and matching.
* The LVT mirror leaves the pair 0.3 V of VDS at ss_cold with the inputs at 1.2 V.
XM1 d1 VREF tail VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM2 d2 FB tail VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM3 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XM4 nd nd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5 n1 nd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Steer the pair drains
* While PARK is high the pair keeps its tail current and dumps it into VDD.
* The tail node then never moves, so FB gets no kick through the pair's gate
* capacitance when the park is released.
XMSA n1 parkb d1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSB nd parkb d2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSC VDD PARK d1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSD VDD PARK d2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Output stage
* 15 uA, gm of M6 about 120 uS puts the output pole far above the 7 MHz GBW.
XM6 VE n1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM7 VE IB VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16

* Miller compensation
* 2 pF sets GBW near 7 MHz. Rz of 8 kohm, about 1/gm of M6, cancels the
* right-half-plane zero.
XCC n1 nz sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XRZ nz VE VSS sky130_fd_pr__res_high_po w=0.35 l=7.5

* Type-II network
* R2 1.5 Mohm with C1 31 pF puts the zero at 3.4 kHz, C2 0.5 pF the pole at 210 kHz.
* C1 keeps the zero below the 5 kHz light-load crossover at ff_hot, where
* R2 and C1 both run low.
XR2 VE nr VSS sky130_fd_pr__res_high_po w=0.35 l=1540
XC1 nr cf sky130_fd_pr__cap_mim_m3_1 w=125 l=125
XC2 VE FB sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* Precharge C1 while parked
* At release C1 must already hold P - VREF, the charge it has in regulation, or
* the current that charges it through R2 pulls VPOS about 3 % high for tens of
* microseconds. So while PARK is high its left plate follows VE and its right
* plate moves from FB to VREF, which keeps FB free of VE's moves during a VDD
* ramp. Each switch is a few kohm, so C1 settles in well under 1 us.
XMPZ VE PARK nr VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF cf PARK fh VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR cf parkb VREF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Hold C1 while a clamp holds VE
* On a clamp FB is no longer held at VREF, so C1 would follow VE - FB and
* wind up: after a DIM_P step down at 50 mA VE had to climb from the lower
* clamp to its 50 mA level through R2 and C1 while VPOS fell on, and after a
* step up it carried VPOS past the code. HOLD opens C1's path to FB while
* either clamp draws, so C1 keeps the charge it had in regulation and VE
* returns to its old level as soon as the clamp lets go. The switch is the
* same size as XMPF, and FB near VREF gives it 1.2 V of gate drive.
XMPH fh hold FB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Clamp and park levels
* filter VC0 against its switching steps, 1 us
XRF VC0 vc0_filt VSS sky130_fd_pr__res_high_po w=0.35 l=219
XCF vc0_filt VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* VC0 is read by a gate only, so a non-inverting stage rebuilds it across a
* 0.58 Mohm divider. P = 1.45 VC0, M = 1.33 VC0 and L = 0.92 VC0 then follow
* VC0 by ratio instead of depending on the bias current. 2 uA tail, 1 pF
* Miller capacitor.
XMGT gt pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGA go vc0_filt gt VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGB gc lt gt VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGC gc gc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGD go gc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGH lp go VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGI lp pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCM go lp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XR4A lp lm VSS sky130_fd_pr__res_high_po w=0.35 l=48.6
XR4B lm lt VSS sky130_fd_pr__res_high_po w=0.35 l=135.3
XR5 lt ll VSS sky130_fd_pr__res_high_po w=0.35 l=32.8
XR6 ll VSS VSS sky130_fd_pr__res_high_po w=0.35 l=377.1

* Take an offset current from VREF
* The loop forces VREF across XRV (0.6 Mohm), about 2 uA at every corner, and
* MVB's gate is the only load on VREF. The 1.25 uA tail and 8 um2 pair only
* need to hold vx within a few mV of VREF. XMVP and XMVQ are 64 um2 for
* matching, and at 8 um long the copy holds its ratio with 0.4 V more VSD.
* Their gates put about 1 pF on vg, so a bare 1 pF Miller capacitor left the
* loop ringing at tt and oscillating at ff_hot. XCV is 2 pF, and XRZV of
* 100 kohm, a few times 1/gm of XMVP, moves its zero into the left half plane.
XMVT vt IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVA va vx vt VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVB vg VREF vt VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVC va va VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVD vg va VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVP vx vg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCV vg nzv sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XRZV nzv vx VSS sky130_fd_pr__res_high_po w=0.35 l=103
XRV vx VSS VSS sky130_fd_pr__res_high_po w=0.35 l=616

* Set the upper clamp level H = VC0 + 0.47 V
* A unity follower holds lv at VC0 and sinks the copied offset current, which
* flows down XRH from lh, so H - VC0 = VREF XRH / XRV whatever the bias
* current. The sense gain is Rs / K, so the peak-current limit
* (H - VC0) / gain moves with Rs of the sense core alone. The follower is the
* same stage as the rebuild above.
XMVQ lh vg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRH lh lv VSS sky130_fd_pr__res_high_po w=0.35 l=238.7
XMFT ft pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFA fo vc0_filt ft VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFB fc lv ft VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFC fc fc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFD fo fc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFH lv fo VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFI lv pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCFM fo lv sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* Select the lower clamp level
* Sets stop at VC0 with FORCE_PWM, where the comparator holds the latch reset,
* and at the VCO threshold VT (1.44 to 1.49 VC0 over the corners) in SPWM. The
* clamp reads L = 0.92 VC0 with FORCE_PWM, so pulses are skipped at no load,
* and M = 1.33 VC0 in SPWM, 16 to 41 mV under VT, so VE winds down only tens
* of mV under VT while VPOS is above its code. Both levels are gates, so the
* switches are small.
XMQN forceb FORCE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQP forceb FORCE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSL ll FORCE lsel VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSM lm forceb lsel VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Lower clamp
* MLB reads the selected level and MLO sinks half the tail, so the clamp
* draws nothing from n1 until VE is about 12 mV above that level. With the
* 16x mirror, 20 mV of FB error puts VE about 5 mV under it and a DIM_P step
* down about 40 mV under it. With FORCE_PWM, VE then falls under the
* comparator's level at a set (VC0) on a few mV of VPOS error, and pulses are
* skipped at no load.
XMLT ls pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMLA lc VE ls VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMLB VSS lsel ls VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMLO lc IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLC lc lc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLD n1 lc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
* Tell when the lower clamp draws
* XMLE copies MLC's current 1:1 against 0.25 uA from XMLS (w/l 1/4, a tenth
* of MLT's 2.5 uA), so lw falls once MLD sinks about 4 uA from n1.
* A full error on the pair makes MLD sink the whole 10 uA tail, 2.5 times
* that. XMLE adds 4 um2 to the 68 um2 of gate on lc.
XMLE lw lc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLS lw pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Upper clamp
* MUB reads H and MUO sinks a fifth of the tail, so the clamp starts to draw
* from the mirror diode below H. MUD then sinks from the diode, the mirror
* lifts n1 and turns M6 off, and VE sits a few tens of mV above H. The clamp
* closes a loop around M6 and its Miller capacitor, so the gain of the pair
* and the 8x mirror sets its bandwidth. A sharper knee (5 uA tail, half-tail
* sink, 16x mirror) made VE oscillate between 0.37 and 0.95 V at about
* 4 MHz on the clamp.
XMUT us pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMUA VSS VE us VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMUB uc lh us VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMUO uc IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMUC uc uc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUD nd uc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
* Tell when the upper clamp draws
* XMUE copies half of MUC's current against 0.25 uA from XMUS, so uw falls
* once MUD sinks about 4 uA from the diode, against 10 uA on a full error.
* Half size keeps the added gate on uc at 2 um2 against MUD's 32 um2, so the
* uc pole that sets the clamp's stability hardly moves.
XMUE uw uc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUS uw pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HOLD is high while either clamp draws, a NAND of lw and uw
XMHA hold lw VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHB hold uw VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHC hold lw hn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHD hn uw VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Park follower
* While the input pair is steered away, this pair pulls n1 down through MKD
* and up through MKF and the input mirror until VE equals P. n1 stays near
* its working level, so the loop takes over without a step. 2 uA tail, the
* 4x mirrors give 8 uA either way.
XMKS ks parkb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMKT kt pbias ks VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMKA ka VE kt VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMKB kb lp kt VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMKC ka ka VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKD n1 ka VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMKE kb kb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKF nd kb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* Ground the park diodes while PARK is low
* Leakage through the open switch MKS otherwise biases the pair at ff_hot,
* and its feedback from VE to n1 costs about 25 dB of gain.
XMKG ka parkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKH kb parkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Invert PARK
XMPN parkb PARK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPP parkb PARK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends ea
