* vco

.subckt vco VDD VSS VE VC0 EN CKV IB

* bias input, 5 uA
XNB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4.8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PMOS reference, about 0.8 uA
XNR pref IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPR pref pref VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=7.2 ad=1.04 as=1.04 pd=7.78 ps=7.78

* follower currents, one reference each
XPE ve_up pref VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=7.2 ad=1.04 as=1.04 pd=7.78 ps=7.78
XPT vt_up pref VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=7.2 ad=1.04 as=1.04 pd=7.78 ps=7.78

* filter VC0 at the input
* VC0 steps by tens of mV for about 40 ns at each switch edge, which would move VT
* with it. A 1 us low-pass keeps VT on the average level; the gate draws no current.
XRF VC0 vc0_filt VSS sky130_fd_pr__res_high_po w=0.35 l=219
XCF vc0_filt VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* matched level shifters for VE and VC0
* Their offset adds straight to VT, so each is 32 um2 to hold it near 2 mV.
XFE VSS VE ve_up ve_up sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFT VSS vc0_filt vc0_up vc0_up sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* threshold offset, VT = VC0 + 0.78 uA x 118 kohm = VC0 + 92 mV
* Trim VT with this resistor alone.
XRT vt_up vc0_up VSS sky130_fd_pr__res_high_po w=0.35 l=118

* flipped follower holds the common source one replica Vgs below vt_up
* XCR keeps the follower loop stable. Without it src rings by several hundred
* mV while the ring runs, and the law loses a third of its current.
XP0 rep_d pref VDD VDD sky130_fd_pr__pfet_01v8 w=4.8 l=7.2 nf=4 ad=0.696 as=1.04 pd=5.96 ps=8.94
XMREP rep_d vt_up src VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=2 ad=4.64 as=9.28 pd=34.6 ps=69.2
XMF src rep_d VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCR rep_d VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* input device, a quarter of the replica, so it carries 375 nA exactly at VE = VT
XMIN starve ve_up src VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* threshold current subtracted at the diode, so the ring stops below VT
* XPOFF is one finger of XP0, so it cancels the input current at VT exactly at
* any temperature and the threshold does not move with the input slope.
XPOFF starve pref VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=7.2 ad=0.348 as=0.348 pd=2.98 ps=2.98

* starving diode; trim k with its width
* LVT diode and mirrors leave XMIN about 0.15 V of VDS at ss_cold and the
* 50 mA point, where a standard-Vt diode needed 1.25 V of Vsg.
XPD starve starve VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10.3 l=4 ad=2.99 as=2.99 pd=21.18 ps=21.18

* NMOS starving reference, a quarter of the diode current
XPM nstarve starve VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
XND nstarve nstarve VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58

* ring stage 1, NAND with EN, EN low forces ring_1 high
XS1_S top_1 starve VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.1 l=4 ad=0.609 as=0.609 pd=4.78 ps=4.78
XS1_P ring_1 ring_5 top_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_E ring_1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_N ring_1 ring_5 nand_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_M nand_mid EN bot_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_B bot_1 nstarve VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=4 ad=0.609 as=0.609 pd=4.78 ps=4.78

* ring stage 2
XS2_S top_2 starve VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.1 l=4 ad=0.609 as=0.609 pd=4.78 ps=4.78
XS2_P ring_2 ring_1 top_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2_N ring_2 ring_1 bot_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2_B bot_2 nstarve VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=4 ad=0.609 as=0.609 pd=4.78 ps=4.78

* ring stage 3
XS3_S top_3 starve VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.1 l=4 ad=0.609 as=0.609 pd=4.78 ps=4.78
XS3_P ring_3 ring_2 top_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3_N ring_3 ring_2 bot_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3_B bot_3 nstarve VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=4 ad=0.609 as=0.609 pd=4.78 ps=4.78

* ring stage 4
XS4_S top_4 starve VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.1 l=4 ad=0.609 as=0.609 pd=4.78 ps=4.78
XS4_P ring_4 ring_3 top_4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4_N ring_4 ring_3 bot_4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4_B bot_4 nstarve VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=4 ad=0.609 as=0.609 pd=4.78 ps=4.78

* ring stage 5
XS5_S top_5 starve VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.1 l=4 ad=0.609 as=0.609 pd=4.78 ps=4.78
XS5_P ring_5 ring_4 top_5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS5_N ring_5 ring_4 bot_5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS5_B bot_5 nstarve VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=4 ad=0.609 as=0.609 pd=4.78 ps=4.78

* timing capacitors, 0.17 pF
XC1 ring_1 VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XC2 ring_2 VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XC3 ring_3 VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XC4 ring_4 VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XC5 ring_5 VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* tap keeper, about 35 nA, pulls ring_5 high when the ring is starved
* Four 0.42/5 devices in series stand for one 0.42/20, whose model bin gives a
* negative Pclm at ss_cold.
XPL1 keep_1 pref VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPL2 keep_2 pref keep_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPL3 keep_3 pref keep_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPL4 ring_5 pref keep_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* restore, Schmitt trigger with both rails current-limited
* The tails hold the stage to about 2 uA while the slow tap crosses mid-rail,
* and the feedback pair gives the hysteresis, so the tap never draws crowbar
* current and noise on the slow ramp cannot make a second edge.
XTP schp pref VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=2.4 ad=1.04 as=1.04 pd=7.78 ps=7.78
XTP1 schpm ring_5 schp VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTP2 sch ring_5 schpm VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTPF VSS sch schpm VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTN2 sch ring_5 schnm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTN1 schnm ring_5 schn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTNF VDD sch schnm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTN schn IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4.8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output buffer for the clock pin and wire
* The first gate is a NAND with EN. Before the bias starts, no stage of the
* ring or the Schmitt trigger is driven, and CKV would follow VDD up.
XB1_P buf_1 sch VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XB1_E buf_1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XB1_N buf_1 sch buf_1m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XB1_M buf_1m EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XB2_P CKV buf_1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB2_N CKV buf_1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends vco
