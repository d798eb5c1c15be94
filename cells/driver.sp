* driver

.subckt driver VBAT PGND VDD VSS HS LS GP GN LSON

* input inverters
XIH_P hsb HS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIH_N hsb HS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIL_P lsb LS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIL_N lsb LS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* high-side level shifter, hs_on follows HS
* Weak long loads let the 1.62 V input pair win against a 3.3 V cross-coupled pair at ss_cold.
XSH_N1 hs_off HS PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSH_N2 hs_on hsb PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSH_P1 hs_off hs_on VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSH_P2 hs_on hs_off VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* low-side level shifter, ls_on follows LS
XSL_N1 ls_off LS PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSL_N2 ls_on lsb PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSL_P1 ls_off ls_on VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL_P2 ls_on ls_off VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* default off without VDD
* A latch left on when VDD goes away keeps its low side floating, so each shifter gets a pull-up on
* that side and a pull-down on the other. They draw about 3.6 uA each, only while the request is high.
XRH_U VBAT hs_off PGND sky130_fd_pr__res_high_po w=0.35 l=1080
XRH_D hs_on PGND PGND sky130_fd_pr__res_high_po w=0.35 l=1080
XRL_U VBAT ls_off PGND sky130_fd_pr__res_high_po w=0.35 l=1080
XRL_D ls_on PGND PGND sky130_fd_pr__res_high_po w=0.35 l=1080

* low-side gate seen off, trips low so GN is below the NMOS threshold
XGS_P gn_low GN VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGS_N gn_low GN PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dead-time delays, long channels set 7 to 9 ns at tt
XTP1_P gn_low_b gn_low VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTP1_N gn_low_b gn_low PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTP2_P gn_low_d gn_low_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTP2_N gn_low_d gn_low_b PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTN1_P gp_high_b GP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=6 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTN1_N gp_high_b GP PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTN2_P gp_high_d gp_high_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=6 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTN2_N gp_high_d gp_high_b PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42

* high-side gate path: GP = NAND(hs_on, gn_low_d), then two inverters
XNP_P1 p_cmd hs_on VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNP_P2 p_cmd gn_low_d VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNP_N1 p_cmd hs_on np_mid PGND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNP_N2 np_mid gn_low_d PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDP1_P p_pre p_cmd VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=3 ad=3.6 as=5.4 pd=28 ps=36
XDP1_N p_pre p_cmd PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
* final GP stage, about 40 ohm each way into 21 pF
XDP2_P GP p_pre VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 nf=16 ad=23.2 as=25.5 pd=175 ps=192
XDP2_N GP p_pre PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=66 ps=78

* low-side gate path: GN = AND(ls_on, GP high), NAND then three inverters
* Narrow series NMOS keep the NAND threshold high, so GN waits for the PMOS to be off.
XNN_P1 n_cmd ls_on VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNN_P2 n_cmd gp_high_d VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNN_N1 n_cmd ls_on nn_mid PGND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNN_N2 nn_mid gp_high_d PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN1_P n_pre1 n_cmd VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDN1_N n_pre1 n_cmd PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN2_P n_pre2 n_pre1 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=21 ps=42
XDN2_N n_pre2 n_pre1 PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
* final GN stage, about 60 ohm each way into 9 pF
XDN3_P GN n_pre2 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=110 ps=128
XDN3_N GN n_pre2 PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=36 l=0.5 nf=4 ad=5.2 as=7.8 pd=40 ps=52

* GN actually high, sensed at mid-rail
XLS_P gn_sense GN VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLS_N gn_sense GN PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* down to VDD: clamp, restore keeper, inverter
XLC gn_sense VDD lson_b VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLK lson_b LSON VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLI_P LSON lson_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLI_N LSON lson_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends driver
