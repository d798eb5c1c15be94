* current sense core
.subckt isense_core VBAT VDD VSS SW GP VE VC VC0 CMP IB

* mirror the 5 uA reference
* The PMOS mirror is 16 um wide so that its vdsat stays near 0.1 V and the comparator tail keeps headroom at ss_cold.
XNB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 nf=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNP PB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 nf=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 nf=4 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
XPR VIN PB VDD VDD sky130_fd_pr__pfet_01v8 w=32 nf=8 l=1 ad=4.64 as=4.64 pd=34.32 ps=34.32
XPF XF PB VDD VDD sky130_fd_pr__pfet_01v8 w=32 nf=8 l=1 ad=4.64 as=4.64 pd=34.32 ps=34.32
XPH NH PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 nf=4 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16

* hold VC0 at 10 uA times Rref
* Rref and Rs use the kit's fixed-width resistor models, which are what the drawn strips extract to.
* XMR and XMF are matched at 10 uA, so VC0 copies R0. XMS sinks up to 0.45 mA of sense and ramp current.
* XCM splits the poles of the follower loop; without it VC0 rings for about 100 ns after a fast current step.
XRREF R0 VSS VSS sky130_fd_pr__res_high_po_0p35 l=19.3
XMR VIN VIN R0 VSS sky130_fd_pr__nfet_01v8 w=4 nf=2 l=1 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMF XF VIN VC0 VSS sky130_fd_pr__nfet_01v8 w=4 nf=2 l=1 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMS VC0 XF VSS VSS sky130_fd_pr__nfet_01v8 w=10 nf=2 l=0.3 ad=1.45 as=2.9 pd=10.58 ps=21.16
XCM XF VC0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* sense-FET, one power PMOS unit of 2 x 10 um
XSEN D GP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=20 nf=2 l=0.5 ad=2.9 as=5.8 pd=20.58 ps=41.16

* hold D at SW with a common-gate pair
* XA1 and XA2 are long and wide for gain (about 33 dB around the loop); shorter devices left a 5 mV offset between D and SW.
* The 5 uA of XS2 is taken from D, so VC reads about 7 mV low at every current.
XNH NH NH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA1 VG VG SW VBAT sky130_fd_pr__pfet_g5v0d10v5 w=16 nf=2 l=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
XA2 N2 VG D VBAT sky130_fd_pr__pfet_g5v0d10v5 w=16 nf=2 l=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
XS1 VG NH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2 N2 NH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pass the sense current down into Rs
* XA3 is wide so that its gate stays within 1 V of VC up to 0.45 mA.
* Rs is 1.0 kohm for 1.5 V/A with K = 680 (Rs = K x 1.5 V/A), two 2.0 kohm units in parallel.
* Rs is drawn from the unit strip (w = 1.41, l = 7.76) that the ramp resistor must use too, so that both carry the same share of contact head.
XA3 D N2 VC VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 nf=4 l=0.5 ad=5.8 as=8.7 pd=41.16 ps=61.74
XRS1 VC VC0 VSS sky130_fd_pr__res_high_po_1p41 l=7.76
XRS2 VC VC0 VSS sky130_fd_pr__res_high_po_1p41 l=7.76

* compare VC against VE
* lvt input pair at 10 uA a side, lvt load so that the pair keeps headroom down to VE = 0.25 V.
* The pair is 32 um2 and the load 16 um2 a side for offset. The tail is raised so that the larger gates keep the delay.
XPT TC PB VDD VDD sky130_fd_pr__pfet_01v8 w=64 nf=16 l=1 ad=9.28 as=9.28 pd=68.64 ps=68.64
XC1 O0 VE TC VDD sky130_fd_pr__pfet_01v8_lvt w=16 nf=4 l=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XC2 O1 VC TC VDD sky130_fd_pr__pfet_01v8_lvt w=16 nf=4 l=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XC3 O0 O0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 nf=4 l=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XC4 O1 O0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 nf=4 l=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* gain stage, 10 uA
XC5 O2 O1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC6 O2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=32 nf=8 l=1 ad=4.64 as=4.64 pd=34.32 ps=34.32

* buffer to CMP
XI1P O3 O2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1N O3 O2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI2P CMP O3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2N CMP O3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends isense_core
