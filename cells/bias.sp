* constant-gm reference

.subckt bias VDD VSS ib_ea ib_sense ib_ramp ib_blank ib_vco ib_zcd bias_ok

* Core loop
* 5 uA per branch with R1 = 19 kohm. MN1 at W/L = 1 keeps the core in strong
* inversion, K = 4. LVT PMOS leave the NMOS side 0.6 V at ss_cold.
XMN1 nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 pb nb ns VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XR1 ns VSS VSS sky130_fd_pr__res_high_po w=0.69 l=40
XMP1 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMP2 nb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* Start-up
* Six 0.42/6.7 pull-ups in series hold st high until nb rises, then draw
* about 0.2 uA against MS3. A single 0.42/20 would sit in a model bin whose
* Pclm turns negative at ss_cold.
XMS1A su_1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1B su_2 VSS su_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1C su VSS su_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2A st_1 VSS su VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2B st_2 VSS st_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2C st VSS st_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3 st nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4 pb st VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Mirror outputs
* One core PMOS each, 5 uA. L = 2 holds the current within 5 % of its value
* at 0.6 V for any output from 0 to VDD - 0.4 V.
XMO0 ib_ea pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMO1 ib_sense pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMO2 ib_ramp pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMO3 ib_blank pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMO4 ib_vco pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMO5 ib_zcd pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* Ready delay
* A 1/20 copy of the core current charges 2 pF, so bias_ok follows the core
* start by about 6 us and the current has settled by then. MS5 keeps the
* capacitor empty as long as the core is off.
XMK1 dly pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS5 dly st VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1 dly VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* Output buffer
* The long first inverter limits crowbar current on the slow ramp. Its LVT
* pull-up lifts okb with VDD before the standard PMOS of the second inverter
* can conduct, so bias_ok stays low while VDD rises.
XMB1 okb dly VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2 okb dly VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB3 bias_ok okb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB4 bias_ok okb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends bias
