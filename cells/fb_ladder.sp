* feedback divider and tap mux

.subckt fb_ladder VPOS VSS VDD SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 FB

* Divide VPOS
* The unit is a strip of w 0.69 l 5.1 (2.4 kohm), 424 units and 1.0 Mohm in all.
* Each segment is a serpentine of whole units. The counts also absorb the one
* contact head of each segment, so tap k is 1.200 V within 0.1 % at
* VPOS = 2.0 V + 0.1 V times k. From the top: 170, 12, 11, 10, 9, 8, 8, 7, 189.
XR0 VPOS tap0 VSS sky130_fd_pr__res_high_po w=0.69 l=867.0
XR1 tap0 tap1 VSS sky130_fd_pr__res_high_po w=0.69 l=61.2
XR2 tap1 tap2 VSS sky130_fd_pr__res_high_po w=0.69 l=56.1
XR3 tap2 tap3 VSS sky130_fd_pr__res_high_po w=0.69 l=51.0
XR4 tap3 tap4 VSS sky130_fd_pr__res_high_po w=0.69 l=45.9
XR5 tap4 tap5 VSS sky130_fd_pr__res_high_po w=0.69 l=40.8
XR6 tap5 tap6 VSS sky130_fd_pr__res_high_po w=0.69 l=40.8
XR7 tap6 tap7 VSS sky130_fd_pr__res_high_po w=0.69 l=35.7
XR8 tap7 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=963.9

* Invert the selects
* Minimum size, the selects are static.
XMSN0 selb0 SEL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP0 selb0 SEL0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSN1 selb1 SEL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP1 selb1 SEL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSN2 selb2 SEL2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP2 selb2 SEL2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSN3 selb3 SEL3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP3 selb3 SEL3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSN4 selb4 SEL4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP4 selb4 SEL4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSN5 selb5 SEL5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP5 selb5 SEL5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSN6 selb6 SEL6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP6 selb6 SEL6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSN7 selb7 SEL7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP7 selb7 SEL7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Pass the selected tap
* At 1.2 V the NMOS is nearly off at ss_cold and the PMOS carries the switch.
* W = 8 keeps it near 25 kohm there, small against the 250 kohm of the divider.
* L = 0.5 keeps the leakage of the seven open switches under 1 mV at FB.
XMTN0 tap0 SEL0 FB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTP0 tap0 selb0 FB VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTN1 tap1 SEL1 FB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTP1 tap1 selb1 FB VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTN2 tap2 SEL2 FB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTP2 tap2 selb2 FB VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTN3 tap3 SEL3 FB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTP3 tap3 selb3 FB VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTN4 tap4 SEL4 FB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTP4 tap4 selb4 FB VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTN5 tap5 SEL5 FB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTP5 tap5 selb5 FB VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTN6 tap6 SEL6 FB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTP6 tap6 selb6 FB VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTN7 tap7 SEL7 FB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTP7 tap7 selb7 FB VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends fb_ladder
