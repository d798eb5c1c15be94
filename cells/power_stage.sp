* power_stage

.subckt power_stage VBAT PGND SW GP GN

* high side, 10 um fingers matched to the sense-FET, so K = 680
* The finger count is fixed by K, so the PMOS is not traded against the NMOS.
XMP SW GP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=13600 l=0.5 nf=1360
+ ad=1972 as=1972 pd=13994 ps=13994

* low side, 0.334 ohm at ff_hot, its worst corner
XMN SW GN PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=6400 l=0.5 nf=640
+ ad=928 as=928 pd=6586 ps=6586

.ends power_stage
