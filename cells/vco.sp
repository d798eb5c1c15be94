* vco

.subckt vco VDD VSS VE VC0 EN CKV IB

* bias input, 5 uA
XNB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=2 ad=0.61 as=0.61 pd=4.78 ps=4.78

* PMOS reference, 1 uA
XNR pref IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPR pref pref VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* follower currents, 1 uA each
XPE ve_up pref VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT vt_up pref VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* filter VC0 at the input
* VC0 steps by tens of mV for about 40 ns at each switch edge, which would move VT
* with it. A 1 us low-pass keeps VT on the average level; the gate draws no current.
XRF VC0 vc0_filt VSS sky130_fd_pr__res_high_po w=0.35 l=219
XCF vc0_filt VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* matched level shifters for VE and VC0
XFE VSS VE ve_up ve_up sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFT VSS vc0_filt vc0_up vc0_up sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* threshold offset, VT = VC0 + 1 uA x 90 kohm
* Trim VT with this resistor alone.
XRT vt_up vc0_up VSS sky130_fd_pr__res_high_po w=0.35 l=97

* flipped follower holds the common source one replica Vgs below vt_up
XP0 rep_d pref VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREP rep_d vt_up src VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=18.6 ps=37.2
XMF src rep_d VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input device, a quarter of the replica, so it carries 125 nA exactly at VE = VT
XMIN starve ve_up src VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* threshold current subtracted at the diode, so the ring stops below VT
XPOFF starve pref VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6.7 ad=0.12 as=0.12 pd=1.42 ps=1.42

* starving diode; trim k with its width
XPD starve starve VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS starving reference, a quarter of the diode current
XPM nstarve starve VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XND nstarve nstarve VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ring stage 1, NAND with EN, EN low forces ring_1 high
XS1_S top_1 starve VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_P ring_1 ring_5 top_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_E ring_1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_N ring_1 ring_5 nand_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_M nand_mid EN bot_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1_B bot_1 nstarve VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ring stage 2
XS2_S top_2 starve VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2_P ring_2 ring_1 top_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2_N ring_2 ring_1 bot_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2_B bot_2 nstarve VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ring stage 3
XS3_S top_3 starve VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3_P ring_3 ring_2 top_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3_N ring_3 ring_2 bot_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3_B bot_3 nstarve VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ring stage 4
XS4_S top_4 starve VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4_P ring_4 ring_3 top_4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4_N ring_4 ring_3 bot_4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4_B bot_4 nstarve VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ring stage 5
XS5_S top_5 starve VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS5_P ring_5 ring_4 top_5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS5_N ring_5 ring_4 bot_5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS5_B bot_5 nstarve VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* timing capacitors, 0.17 pF
XC1 ring_1 VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XC2 ring_2 VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XC3 ring_3 VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XC4 ring_4 VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XC5 ring_5 VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* tap keeper, about 40 nA, pulls ring_5 high when the ring is starved
XPL ring_5 pref VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* restore, first stage limited to 1 uA so the slow tap never draws crowbar current
XB1_P buf_1 ring_5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB1_N buf_1 ring_5 buf_1s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB1_S buf_1s IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB2_P buf_2 buf_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XB2_N buf_2 buf_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB3_P CKV buf_2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB3_N CKV buf_2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends vco
