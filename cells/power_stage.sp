* power_stage

.subckt power_stage VBAT PGND SW GP GN

* high side, 10 um fingers matched to the sense-FET, so K = 680
* Sized to the ss_cold on-resistance limit with about 5 % margin, because gate charge sets light-load loss.
XMP SW GP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=13600 l=0.5 nf=1360
+ ad=1972 as=1972 pd=13994 ps=13994

* low side, 0.33 ohm at ss_cold
XMN SW GN PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=5400 l=0.5 nf=540
+ ad=783 as=783 pd=5557 ps=5557

.ends power_stage
