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

* high-side gate path: GP follows NAND(hs_on, gn_low_d)
* Each gate moves in two steps. For about 2 ns after a command edge it shares charge with the
* reservoir RES, and only then is it switched to its rail. RES settles near VBAT/2, so about half
* of the gate charge is returned at the falling edge instead of being drawn again from VBAT.
XNP_P1 p_cmd hs_on VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNP_P2 p_cmd gn_low_d VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNP_N1 p_cmd hs_on np_mid PGND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNP_N2 np_mid gn_low_d PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* low-side gate path: GN = AND(ls_on, GP high)
* Narrow series NMOS keep the NAND threshold high, so GN waits for the PMOS to be off.
XNN_P1 n_cmd ls_on VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNN_P2 n_cmd gp_high_d VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNN_N1 n_cmd ls_on nn_mid PGND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNN_N2 nn_mid gp_high_d PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* high-side command buffer
XBP1_P pc_b p_cmd VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
XBP1_N pc_b p_cmd PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP2_P pc pc_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.6 ps=49.2
XBP2_N pc pc_b PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6

* GP step delay, about 2 ns at tt
XPD1_P p_d1 pc VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD1_N p_d1 pc PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPD2_P p_d2 p_d1 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD2_N p_d2 p_d1 PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPD3_P p_cdb p_d2 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD3_N p_cdb p_d2 PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD4_P p_cd p_cdb VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
XPD4_N p_cd p_cdb PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* GP reservoir window
XPW_P1 p_wp pc VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
XPW_P2 p_wp p_cd VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
XPW_P3 p_win pc_b p_wp VBAT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
XPW_P4 p_win p_cdb p_wp VBAT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
XPW_N1 p_win pc p_wn1 PGND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPW_N2 p_wn1 p_cd PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPW_N3 p_win pc_b p_wn2 PGND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPW_N4 p_wn2 p_cdb PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPW5_P p_tp p_win VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.6 ps=49.2
XPW5_N p_tp p_win PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XPW6_P p_tn p_tp VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.7 ps=82.3
XPW6_N p_tn p_tp PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.6 ps=49.2
XPW7_P p_toff p_tn VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
XPW7_N p_toff p_tn PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* GP reservoir switch
* Each half sees only about VBAT/2 of gate drive, so the pair is wider than the rail switches.
XPR_N GP p_tn RES PGND sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=206 ps=226
XPR_P GP p_tp RES VBAT sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=206 ps=226

* GP pull-up, on once the delayed command agrees and the reservoir switch is off
* Sized so the 10 to 90 % edge, reservoir window included, stays under 5 ns.
XPU_P1 p_ug pc VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=36 l=0.5 nf=4 ad=5.22 as=7.83 pd=37.2 ps=55.7
XPU_P2 p_ug p_cd VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=36 l=0.5 nf=4 ad=5.22 as=7.83 pd=37.2 ps=55.7
XPU_P3 p_ug p_toff VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=36 l=0.5 nf=4 ad=5.22 as=7.83 pd=37.2 ps=55.7
XPU_N1 p_ug pc p_un1 PGND sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.5 nf=5 ad=8.35 as=8.35 pd=59.3 ps=59.3
XPU_N2 p_un1 p_cd p_un2 PGND sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.5 nf=5 ad=8.35 as=8.35 pd=59.3 ps=59.3
XPU_N3 p_un2 p_toff PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.5 nf=5 ad=8.35 as=8.35 pd=59.3 ps=59.3
XPF_P GP p_ug VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=247 ps=268

* GP pull-down, on the same terms
XPL_P1 p_lg pc p_lp1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=36 l=0.5 nf=4 ad=5.22 as=7.83 pd=37.2 ps=55.7
XPL_P2 p_lp1 p_cd p_lp2 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=36 l=0.5 nf=4 ad=5.22 as=7.83 pd=37.2 ps=55.7
XPL_P3 p_lp2 p_tn VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=36 l=0.5 nf=4 ad=5.22 as=7.83 pd=37.2 ps=55.7
XPL_N1 p_lg pc PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
XPL_N2 p_lg p_cd PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
XPL_N3 p_lg p_tn PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
XPF_N GP p_lg PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.7 ps=82.3

* low-side command buffer
XBN1_P nc_i n_cmd VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN1_N nc_i n_cmd PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN2_P nc_b nc_i VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
XBN2_N nc_b nc_i PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN3_P nc nc_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.6 ps=49.2
XBN3_N nc nc_b PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6

* GN step delay, about 2 ns at tt
XND1_P n_d1 nc VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND1_N n_d1 nc PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XND2_P n_d2 n_d1 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND2_N n_d2 n_d1 PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XND3_P n_cdb n_d2 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND3_N n_cdb n_d2 PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND4_P n_cd n_cdb VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
XND4_N n_cd n_cdb PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* GN reservoir window
XNW_P1 n_wp nc VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
XNW_P2 n_wp n_cd VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
XNW_P3 n_win nc_b n_wp VBAT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
XNW_P4 n_win n_cdb n_wp VBAT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
XNW_N1 n_win nc n_wn1 PGND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNW_N2 n_wn1 n_cd PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNW_N3 n_win nc_b n_wn2 PGND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNW_N4 n_wn2 n_cdb PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNW5_P n_tp n_win VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.6 ps=49.2
XNW5_N n_tp n_win PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNW6_P n_tn n_tp VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.2 ps=41.2
XNW6_N n_tn n_tp PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6
XNW7_P n_toff n_tn VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
XNW7_N n_toff n_tn PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* GN reservoir switch
XNR_N GN n_tn RES PGND sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=103 ps=123
XNR_P GN n_tp RES VBAT sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=103 ps=123

* GN pull-up, on once the delayed command agrees and the reservoir switch is off
XNU_P1 n_ug nc VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=22.5 l=0.5 nf=2 ad=3.26 as=6.52 pd=23.1 ps=46.2
XNU_P2 n_ug n_cd VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=22.5 l=0.5 nf=2 ad=3.26 as=6.52 pd=23.1 ps=46.2
XNU_P3 n_ug n_toff VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=22.5 l=0.5 nf=2 ad=3.26 as=6.52 pd=23.1 ps=46.2
XNU_N1 n_ug nc n_un1 PGND sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.2 ps=41.2
XNU_N2 n_un1 n_cd n_un2 PGND sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.2 ps=41.2
XNU_N3 n_un2 n_toff PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.2 ps=41.2
XNF_P GN n_ug VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=150 l=0.5 nf=15 ad=23.2 as=23.2 pd=165 ps=165

* GN pull-down, on the same terms
XNL_P1 n_lg nc n_lp1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=21.6 l=0.5 nf=2 ad=3.13 as=6.26 pd=22.2 ps=44.4
XNL_P2 n_lp1 n_cd n_lp2 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=21.6 l=0.5 nf=2 ad=3.13 as=6.26 pd=22.2 ps=44.4
XNL_P3 n_lp2 n_tn VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=21.6 l=0.5 nf=2 ad=3.13 as=6.26 pd=22.2 ps=44.4
XNL_N1 n_lg nc PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=3.6 l=0.5 ad=1.04 as=1.04 pd=7.78 ps=7.78
XNL_N2 n_lg n_cd PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=3.6 l=0.5 ad=1.04 as=1.04 pd=7.78 ps=7.78
XNL_N3 n_lg n_tn PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=3.6 l=0.5 ad=1.04 as=1.04 pd=7.78 ps=7.78
XNF_N GN n_lg PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=36 l=0.5 nf=4 ad=5.22 as=7.83 pd=37.2 ps=55.7

* gate charge reservoir, about 200 pF
* About six times the two gates together, so RES moves by under 0.3 V in one edge.
XCR0 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR1 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR2 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR3 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR4 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR5 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR6 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR7 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR8 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR9 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR10 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR11 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR12 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR13 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR14 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR15 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR16 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR17 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR18 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR19 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR20 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR21 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR22 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR23 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR24 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR25 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR26 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR27 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR28 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR29 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR30 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR31 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR32 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR33 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR34 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR35 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR36 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR37 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR38 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR39 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR40 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR41 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR42 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR43 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR44 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR45 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR46 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR47 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR48 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR49 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR50 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR51 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR52 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR53 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR54 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR55 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR56 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR57 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR58 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR59 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR60 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR61 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR62 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR63 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR64 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR65 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR66 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR67 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR68 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR69 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR70 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR71 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR72 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR73 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR74 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR75 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR76 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR77 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR78 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR79 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR80 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR81 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR82 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR83 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR84 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR85 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR86 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR87 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR88 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR89 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR90 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR91 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR92 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR93 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR94 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR95 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR96 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR97 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR98 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR99 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR100 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR101 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR102 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR103 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR104 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR105 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR106 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR107 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR108 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR109 RES PGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* GN actually high, sensed at mid-rail
XLS_P gn_sense GN VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLS_N gn_sense GN PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* down to VDD: clamp, restore keeper, inverter
XLC gn_sense VDD lson_b VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLK lson_b LSON VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLI_P LSON lson_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLI_N LSON lson_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends driver

