* zcd

.subckt zcd VDD VSS SW PGND ARM ZC IB

* mirror the bias current, 5 uA
XNB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR pref IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPR pref pref VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* set the loads, 10 uA reference and 10.55 uA sense
XPA pa pref VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPB pb pref VDD VDD sky130_fd_pr__pfet_01v8 w=21.1 l=4 ad=6.12 as=6.12 pd=42.78 ps=42.78
XPC gain_out pref VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode the loads from cg_bias
* Each cascode sits in its own n-well tied to its source, so XPB and the wells stay within range while cg_out follows SW below ground.
XPAK cg_bias cg_bias pa pa sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPBK cg_out cg_bias pb pb sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* clamp SW above VDD - Vt
XCS sw_x VDD SW VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCR ref_c VDD PGND VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* offset the sense leg
* The comparator needs about 50 ns past balance on the slow SW ramp, so it trips 10 mV (about 27 mA) early, 6 mV of it from XRO.
* A poly drop stays nearly flat over the corners, where an offset from the load ratio alone scales with kT/q and spread the trip by 8 mA.
XRO sw_x sw_c sky130_fd_pr__res_generic_po w=0.33 l=3.7

* clamp SW below ground
* Low-Vt diodes to VSS take what XCS passes in the dead time, so sw_c stops at -0.4 to -0.55 V instead of following SW.
XLS VSS VSS sw_c VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=103 ps=123.6
XLR VSS VSS ref_c VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=103 ps=123.6

* filter the clamp nodes
* The SW edges couple through the clamp and pair models into sw_c and sd, which then spike past 1.95 V at ff_hot without these capacitors.
XFS sw_c VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XFR ref_c VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XFD sd VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XFE rd VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* compare SW with PGND, 80 um2 each for matching
XMR rd cg_bias ref_c VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=43 ps=64.5
XMS sd cg_bias sw_c VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=43 ps=64.5

* cascode the pair from cg_bias
* Low-Vt cascodes hold the pair's drains 70 to 85 mV above their sources, enough for weak-inversion saturation at balance, and keep the pair's gate charge off cg_out.
XMRK cg_bias cg_bias rd VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=18.6 ps=37.2
XMSK sm cg_bias sd VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=18.6 ps=37.2

* split cg_out from sd
* When SW drops from idle to -1.4 V, sd falls within a nanosecond while cg_out still sits at VDD, so XMSK alone would see 2.2 V.
* The native 3.3 V device takes that step and holds sm about 0.5 V above sd.
XMSK2 cg_out cg_bias sm VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* amplify cg_out, cascoded against cg_out below ground
* A low-Vt input trips at 0.5 to 0.7 V, so cg_out swings less before the trip.
XMG gain_mid cg_out VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGK gain_out VDD gain_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* square up the trip
XIG_P trip gain_out VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIG_N trip gain_out VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gate with ARM, ZC = ARM and trip
XNA_P1 zc_b ARM VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA_P2 zc_b trip VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA_N1 zc_b trip na_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA_N2 na_mid ARM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* drive ZC
XZO_P ZC zc_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XZO_N ZC zc_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends zcd
