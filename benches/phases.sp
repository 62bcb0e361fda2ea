Coeta phasegen and swdrv

.include ../analog/phasegen.sp
.include ../analog/swdrv.sp

* Supply of both blocks
vdd VDD 0 {vdd}
vss VSS 0 0

* Clock pin
vclk clk_src 0 pulse(0 {vdd} 5u 3n 3n 1.5257e-05 3.052e-05)
rclk clk_src CLK 1k

* Sequencer stand-ins
* Power-down until clock edge 4 (cycle 0); after it a three-period conversion repeats:
* period 0 (RST_EN, SMP_EN), a sampling period, and period 16 (VCMZ_EN, HOLD_EN).
vpdq PDQ_src 0 pwl(0 {1*vdd} 127.085u {1*vdd} 127.087u {0*vdd})
rpdq PDQ_src PDQ 1k
vsuq SUQ_src 0 pwl(0 {0*vdd} 157.605u {0*vdd} 157.607u {1*vdd} 218.645u {1*vdd} 218.647u {0*vdd})
rsuq SUQ_src SUQ 1k
vreadyq READYQ_src 0 pwl(0 {0*vdd} 249.165u {0*vdd} 249.167u {1*vdd})
rreadyq READYQ_src READYQ 1k
vsmp SMP_EN_src 0 pwl(0 {0*vdd} 157.605u {0*vdd} 157.607u {1*vdd} 218.645u {1*vdd} 218.647u {0*vdd} 249.165u {0*vdd} 249.167u {1*vdd} 310.205u {1*vdd} 310.207u {0*vdd} 340.725u {0*vdd} 340.727u {1*vdd})
rsmp SMP_EN_src SMP_EN 1k
vrsten RST_EN_src 0 pwl(0 {0*vdd} 157.605u {0*vdd} 157.607u {1*vdd} 188.125u {1*vdd} 188.127u {0*vdd} 249.165u {0*vdd} 249.167u {1*vdd} 279.685u {1*vdd} 279.687u {0*vdd} 340.725u {0*vdd} 340.727u {1*vdd})
rrsten RST_EN_src RST_EN 1k
vvcmz VCMZ_EN_src 0 pwl(0 {0*vdd} 218.645u {0*vdd} 218.647u {1*vdd} 249.165u {1*vdd} 249.167u {0*vdd} 310.205u {0*vdd} 310.207u {1*vdd} 340.725u {1*vdd} 340.727u {0*vdd})
rvcmz VCMZ_EN_src VCMZ_EN 1k
vholden HOLD_EN_src 0 pwl(0 {0*vdd} 218.645u {0*vdd} 218.647u {1*vdd} 249.165u {1*vdd} 249.167u {0*vdd} 310.205u {0*vdd} 310.207u {1*vdd} 340.725u {1*vdd} 340.727u {0*vdd})
rholden HOLD_EN_src HOLD_EN 1k
vpre PRE_EN_src 0 pwl(0 {0*vdd} 127.085u {0*vdd} 127.087u {1*vdd} 157.605u {1*vdd} 157.607u {0*vdd})
rpre PRE_EN_src PRE_EN 1k

* Trim code 256, changed to 255 in the middle of the second conversion
vtq0 TQ0_src 0 pwl(0 {0*vdd} 279.685u {0*vdd} 279.687u {1*vdd})
rtq0 TQ0_src TQ0 1k
vtq1 TQ1_src 0 pwl(0 {0*vdd} 279.685u {0*vdd} 279.687u {1*vdd})
rtq1 TQ1_src TQ1 1k
vtq2 TQ2_src 0 pwl(0 {0*vdd} 279.685u {0*vdd} 279.687u {1*vdd})
rtq2 TQ2_src TQ2 1k
vtq3 TQ3_src 0 pwl(0 {0*vdd} 279.685u {0*vdd} 279.687u {1*vdd})
rtq3 TQ3_src TQ3 1k
vtq4 TQ4_src 0 pwl(0 {0*vdd} 279.685u {0*vdd} 279.687u {1*vdd})
rtq4 TQ4_src TQ4 1k
vtq5 TQ5_src 0 pwl(0 {0*vdd} 279.685u {0*vdd} 279.687u {1*vdd})
rtq5 TQ5_src TQ5 1k
vtq6 TQ6_src 0 pwl(0 {0*vdd} 279.685u {0*vdd} 279.687u {1*vdd})
rtq6 TQ6_src TQ6 1k
vtq7 TQ7_src 0 pwl(0 {0*vdd} 279.685u {0*vdd} 279.687u {1*vdd})
rtq7 TQ7_src TQ7 1k
vtq8 TQ8_src 0 pwl(0 {1*vdd} 279.685u {1*vdd} 279.687u {0*vdd})
rtq8 TQ8_src TQ8 1k

* Rotation lines, state = period count since cycle 0
vra_n0 RA_N0_src 0 pwl(0 {1*vdd} 127.085u {1*vdd} 127.087u {0*vdd} 157.605u {0*vdd} 157.607u {1*vdd})
rra_n0 RA_N0_src RA_N0 1k
vra_n1 RA_N1_src 0 pwl(0 {1*vdd} 157.605u {1*vdd} 157.607u {0*vdd} 188.125u {0*vdd} 188.127u {1*vdd})
rra_n1 RA_N1_src RA_N1 1k
vra_n2 RA_N2_src 0 pwl(0 {1*vdd} 188.125u {1*vdd} 188.127u {0*vdd} 218.645u {0*vdd} 218.647u {1*vdd})
rra_n2 RA_N2_src RA_N2 1k
vra_n3 RA_N3_src 0 pwl(0 {1*vdd} 218.645u {1*vdd} 218.647u {0*vdd} 249.165u {0*vdd} 249.167u {1*vdd})
rra_n3 RA_N3_src RA_N3 1k
vra_n4 RA_N4_src 0 pwl(0 {1*vdd} 249.165u {1*vdd} 249.167u {0*vdd} 279.685u {0*vdd} 279.687u {1*vdd})
rra_n4 RA_N4_src RA_N4 1k
vra_n5 RA_N5_src 0 pwl(0 {1*vdd} 279.685u {1*vdd} 279.687u {0*vdd} 310.205u {0*vdd} 310.207u {1*vdd})
rra_n5 RA_N5_src RA_N5 1k
vra_n6 RA_N6_src 0 pwl(0 {1*vdd} 310.205u {1*vdd} 310.207u {0*vdd} 340.725u {0*vdd} 340.727u {1*vdd})
rra_n6 RA_N6_src RA_N6 1k
vra_n7 RA_N7_src 0 pwl(0 {1*vdd} 340.725u {1*vdd} 340.727u {0*vdd})
rra_n7 RA_N7_src RA_N7 1k
vra_n8 RA_N8_src 0 pwl(0 {1*vdd})
rra_n8 RA_N8_src RA_N8 1k
vra_n9 RA_N9_src 0 pwl(0 {1*vdd})
rra_n9 RA_N9_src RA_N9 1k
vra_n10 RA_N10_src 0 pwl(0 {1*vdd})
rra_n10 RA_N10_src RA_N10 1k
vra_n11 RA_N11_src 0 pwl(0 {1*vdd})
rra_n11 RA_N11_src RA_N11 1k
vra_n12 RA_N12_src 0 pwl(0 {1*vdd})
rra_n12 RA_N12_src RA_N12 1k
vra_n13 RA_N13_src 0 pwl(0 {1*vdd})
rra_n13 RA_N13_src RA_N13 1k
vra_n14 RA_N14_src 0 pwl(0 {1*vdd})
rra_n14 RA_N14_src RA_N14 1k
vra_n15 RA_N15_src 0 pwl(0 {1*vdd})
rra_n15 RA_N15_src RA_N15 1k
vrb_n0 RB_N0_src 0 pwl(0 {1*vdd} 310.205u {1*vdd} 310.207u {0*vdd})
rrb_n0 RB_N0_src RB_N0 1k
vrb_n1 RB_N1_src 0 pwl(0 {1*vdd} 127.085u {1*vdd} 127.087u {0*vdd} 157.605u {0*vdd} 157.607u {1*vdd} 340.725u {1*vdd} 340.727u {0*vdd})
rrb_n1 RB_N1_src RB_N1 1k
vrb_n2 RB_N2_src 0 pwl(0 {1*vdd} 127.085u {1*vdd} 127.087u {0*vdd} 188.125u {0*vdd} 188.127u {1*vdd})
rrb_n2 RB_N2_src RB_N2 1k
vrb_n3 RB_N3_src 0 pwl(0 {1*vdd} 127.085u {1*vdd} 127.087u {0*vdd} 218.645u {0*vdd} 218.647u {1*vdd})
rrb_n3 RB_N3_src RB_N3 1k
vrb_n4 RB_N4_src 0 pwl(0 {1*vdd} 127.085u {1*vdd} 127.087u {0*vdd} 249.165u {0*vdd} 249.167u {1*vdd})
rrb_n4 RB_N4_src RB_N4 1k
vrb_n5 RB_N5_src 0 pwl(0 {1*vdd} 127.085u {1*vdd} 127.087u {0*vdd} 279.685u {0*vdd} 279.687u {1*vdd})
rrb_n5 RB_N5_src RB_N5 1k
vrb_n6 RB_N6_src 0 pwl(0 {1*vdd} 127.085u {1*vdd} 127.087u {0*vdd} 310.205u {0*vdd} 310.207u {1*vdd})
rrb_n6 RB_N6_src RB_N6 1k
vrb_n7 RB_N7_src 0 pwl(0 {1*vdd} 127.085u {1*vdd} 127.087u {0*vdd} 340.725u {0*vdd} 340.727u {1*vdd})
rrb_n7 RB_N7_src RB_N7 1k
vrb_n8 RB_N8_src 0 pwl(0 {1*vdd} 127.085u {1*vdd} 127.087u {0*vdd})
rrb_n8 RB_N8_src RB_N8 1k
vrb_n9 RB_N9_src 0 pwl(0 {1*vdd} 127.085u {1*vdd} 127.087u {0*vdd})
rrb_n9 RB_N9_src RB_N9 1k
vrb_n10 RB_N10_src 0 pwl(0 {1*vdd} 127.085u {1*vdd} 127.087u {0*vdd})
rrb_n10 RB_N10_src RB_N10 1k
vrb_n11 RB_N11_src 0 pwl(0 {1*vdd} 157.605u {1*vdd} 157.607u {0*vdd})
rrb_n11 RB_N11_src RB_N11 1k
vrb_n12 RB_N12_src 0 pwl(0 {1*vdd} 188.125u {1*vdd} 188.127u {0*vdd})
rrb_n12 RB_N12_src RB_N12 1k
vrb_n13 RB_N13_src 0 pwl(0 {1*vdd} 218.645u {1*vdd} 218.647u {0*vdd})
rrb_n13 RB_N13_src RB_N13 1k
vrb_n14 RB_N14_src 0 pwl(0 {1*vdd} 249.165u {1*vdd} 249.167u {0*vdd})
rrb_n14 RB_N14_src RB_N14 1k
vrb_n15 RB_N15_src 0 pwl(0 {1*vdd} 279.685u {1*vdd} 279.687u {0*vdd})
rrb_n15 RB_N15_src RB_N15 1k
vrc_n0 RC_N0_src 0 pwl(0 {1*vdd} 157.605u {1*vdd} 157.607u {0*vdd} 310.205u {0*vdd} 310.207u {1*vdd})
rrc_n0 RC_N0_src RC_N0 1k
vrc_n1 RC_N1_src 0 pwl(0 {1*vdd} 188.125u {1*vdd} 188.127u {0*vdd} 340.725u {0*vdd} 340.727u {1*vdd})
rrc_n1 RC_N1_src RC_N1 1k
vrc_n2 RC_N2_src 0 pwl(0 {1*vdd} 218.645u {1*vdd} 218.647u {0*vdd})
rrc_n2 RC_N2_src RC_N2 1k
vrc_n3 RC_N3_src 0 pwl(0 {1*vdd} 249.165u {1*vdd} 249.167u {0*vdd})
rrc_n3 RC_N3_src RC_N3 1k
vrc_n4 RC_N4_src 0 pwl(0 {1*vdd} 279.685u {1*vdd} 279.687u {0*vdd})
rrc_n4 RC_N4_src RC_N4 1k
vrc_n5 RC_N5_src 0 pwl(0 {1*vdd} 310.205u {1*vdd} 310.207u {0*vdd})
rrc_n5 RC_N5_src RC_N5 1k
vrc_n6 RC_N6_src 0 pwl(0 {1*vdd} 340.725u {1*vdd} 340.727u {0*vdd})
rrc_n6 RC_N6_src RC_N6 1k
vrc_n7 RC_N7_src 0 pwl(0 {1*vdd})
rrc_n7 RC_N7_src RC_N7 1k
vrc_n8 RC_N8_src 0 pwl(0 {1*vdd})
rrc_n8 RC_N8_src RC_N8 1k
vrc_n9 RC_N9_src 0 pwl(0 {1*vdd})
rrc_n9 RC_N9_src RC_N9 1k
vrc_n10 RC_N10_src 0 pwl(0 {1*vdd})
rrc_n10 RC_N10_src RC_N10 1k
vrc_n11 RC_N11_src 0 pwl(0 {1*vdd} 127.085u {1*vdd} 127.087u {0*vdd} 157.605u {0*vdd} 157.607u {1*vdd})
rrc_n11 RC_N11_src RC_N11 1k
vrc_n12 RC_N12_src 0 pwl(0 {1*vdd} 127.085u {1*vdd} 127.087u {0*vdd} 188.125u {0*vdd} 188.127u {1*vdd})
rrc_n12 RC_N12_src RC_N12 1k
vrc_n13 RC_N13_src 0 pwl(0 {1*vdd} 127.085u {1*vdd} 127.087u {0*vdd} 218.645u {0*vdd} 218.647u {1*vdd})
rrc_n13 RC_N13_src RC_N13 1k
vrc_n14 RC_N14_src 0 pwl(0 {1*vdd} 127.085u {1*vdd} 127.087u {0*vdd} 249.165u {0*vdd} 249.167u {1*vdd})
rrc_n14 RC_N14_src RC_N14 1k
vrc_n15 RC_N15_src 0 pwl(0 {1*vdd} 127.085u {1*vdd} 127.087u {0*vdd} 279.685u {0*vdd} 279.687u {1*vdd})
rrc_n15 RC_N15_src RC_N15 1k

* Blocks
xpg VDD VSS CLK PD SMP_EN RST_EN VCMZ_EN HOLD_EN PRE_EN
+ P1R P1R_N P1L P1L_N P2A P2A_N P2B P2B_N RST RST_N VZ VZ_N HOLD HOLD_N
+ PRE PRE_N CLR CLR_N LAT LAT_N phasegen
xsd VDD VSS PDQ SUQ READYQ
+ RA_N0 RA_N1 RA_N2 RA_N3 RA_N4 RA_N5 RA_N6 RA_N7 RA_N8 RA_N9 RA_N10 RA_N11 RA_N12 RA_N13 RA_N14 RA_N15
+ RB_N0 RB_N1 RB_N2 RB_N3 RB_N4 RB_N5 RB_N6 RB_N7 RB_N8 RB_N9 RB_N10 RB_N11 RB_N12 RB_N13 RB_N14 RB_N15
+ RC_N0 RC_N1 RC_N2 RC_N3 RC_N4 RC_N5 RC_N6 RC_N7 RC_N8 RC_N9 RC_N10 RC_N11 RC_N12 RC_N13 RC_N14 RC_N15
+ TQ0 TQ1 TQ2 TQ3 TQ4 TQ5 TQ6 TQ7 TQ8 LAT LAT_N PD PD_N SU READY
+ SA_N0 SA_N1 SA_N2 SA_N3 SA_N4 SA_N5 SA_N6 SA_N7 SA_N8 SA_N9 SA_N10 SA_N11 SA_N12 SA_N13 SA_N14 SA_N15
+ SB_N0 SB_N1 SB_N2 SB_N3 SB_N4 SB_N5 SB_N6 SB_N7 SB_N8 SB_N9 SB_N10 SB_N11 SB_N12 SB_N13 SB_N14 SB_N15
+ SC_N0 SC_N1 SC_N2 SC_N3 SC_N4 SC_N5 SC_N6 SC_N7 SC_N8 SC_N9 SC_N10 SC_N11 SC_N12 SC_N13 SC_N14 SC_N15
+ B0 B1 B2 B3 B4 B5 B6 B7 B8
+ B0_N B1_N B2_N B3_N B4_N B5_N B6_N B7_N B8_N swdrv

* Loads
* Switch gates: 50 fF a phase line, 20 fF a rotation line, 10 fF a CDAC bit line,
* 100 fF on PD and PD_N, which reach every block, and 50 fF on the READY pin.
cl_p1r P1R 0 50f
cl_p1r_n P1R_N 0 50f
cl_p1l P1L 0 50f
cl_p1l_n P1L_N 0 50f
cl_p2a P2A 0 50f
cl_p2a_n P2A_N 0 50f
cl_p2b P2B 0 50f
cl_p2b_n P2B_N 0 50f
cl_rst RST 0 50f
cl_rst_n RST_N 0 50f
cl_vz VZ 0 50f
cl_vz_n VZ_N 0 50f
cl_hold HOLD 0 50f
cl_hold_n HOLD_N 0 50f
cl_pre PRE 0 50f
cl_pre_n PRE_N 0 50f
cl_clr CLR 0 50f
cl_clr_n CLR_N 0 50f
cl_lat LAT 0 50f
cl_lat_n LAT_N 0 50f
cl_sa_n0 SA_N0 0 20f
cl_sa_n1 SA_N1 0 20f
cl_sa_n2 SA_N2 0 20f
cl_sa_n3 SA_N3 0 20f
cl_sa_n4 SA_N4 0 20f
cl_sa_n5 SA_N5 0 20f
cl_sa_n6 SA_N6 0 20f
cl_sa_n7 SA_N7 0 20f
cl_sa_n8 SA_N8 0 20f
cl_sa_n9 SA_N9 0 20f
cl_sa_n10 SA_N10 0 20f
cl_sa_n11 SA_N11 0 20f
cl_sa_n12 SA_N12 0 20f
cl_sa_n13 SA_N13 0 20f
cl_sa_n14 SA_N14 0 20f
cl_sa_n15 SA_N15 0 20f
cl_sb_n0 SB_N0 0 20f
cl_sb_n1 SB_N1 0 20f
cl_sb_n2 SB_N2 0 20f
cl_sb_n3 SB_N3 0 20f
cl_sb_n4 SB_N4 0 20f
cl_sb_n5 SB_N5 0 20f
cl_sb_n6 SB_N6 0 20f
cl_sb_n7 SB_N7 0 20f
cl_sb_n8 SB_N8 0 20f
cl_sb_n9 SB_N9 0 20f
cl_sb_n10 SB_N10 0 20f
cl_sb_n11 SB_N11 0 20f
cl_sb_n12 SB_N12 0 20f
cl_sb_n13 SB_N13 0 20f
cl_sb_n14 SB_N14 0 20f
cl_sb_n15 SB_N15 0 20f
cl_sc_n0 SC_N0 0 20f
cl_sc_n1 SC_N1 0 20f
cl_sc_n2 SC_N2 0 20f
cl_sc_n3 SC_N3 0 20f
cl_sc_n4 SC_N4 0 20f
cl_sc_n5 SC_N5 0 20f
cl_sc_n6 SC_N6 0 20f
cl_sc_n7 SC_N7 0 20f
cl_sc_n8 SC_N8 0 20f
cl_sc_n9 SC_N9 0 20f
cl_sc_n10 SC_N10 0 20f
cl_sc_n11 SC_N11 0 20f
cl_sc_n12 SC_N12 0 20f
cl_sc_n13 SC_N13 0 20f
cl_sc_n14 SC_N14 0 20f
cl_sc_n15 SC_N15 0 20f
cl_b0 B0 0 10f
cl_b0n B0_N 0 10f
cl_b1 B1 0 10f
cl_b1n B1_N 0 10f
cl_b2 B2 0 10f
cl_b2n B2_N 0 10f
cl_b3 B3 0 10f
cl_b3n B3_N 0 10f
cl_b4 B4 0 10f
cl_b4n B4_N 0 10f
cl_b5 B5 0 10f
cl_b5n B5_N 0 10f
cl_b6 B6 0 10f
cl_b6n B6_N 0 10f
cl_b7 B7 0 10f
cl_b7n B7_N 0 10f
cl_b8 B8 0 10f
cl_b8n B8_N 0 10f
cl_pd PD 0 100f
cl_pdn PD_N 0 100f
cl_su SU 0 20f
cl_ready READY 0 50f

.control
set num_threads=1
save v(CLK) v(VDD) i(vdd) v(xpg.ckd1) v(xpg.ckd2) v(xpg.ckd3) v(P1R) v(P1L) v(P2A) v(P2B)
+ v(HOLD) v(VZ) v(LAT) v(RST) v(B8) v(B0) v(SA_N1) v(SA_N2)
tran 20n 371.24u

* Threshold at half the corner's supply
meas tran vsupply find v(VDD) at=35.52u
let vh = vsupply / 2
let failed = 0

* Delays in period 1
let clk_r = -1e30
meas tran clk_r when v(CLK)=$&vh rise=1 td=156.6u
let clk_f = -1e30
meas tran clk_f when v(CLK)=$&vh fall=1 td=171.86u
let ckd1_r = -1e30
meas tran ckd1_r when v(xpg.ckd1)=$&vh rise=1 td=156.6u
let ckd1_f = -1e30
meas tran ckd1_f when v(xpg.ckd1)=$&vh fall=1 td=171.86u
let ckd2_r = -1e30
meas tran ckd2_r when v(xpg.ckd2)=$&vh rise=1 td=156.6u
let ckd2_f = -1e30
meas tran ckd2_f when v(xpg.ckd2)=$&vh fall=1 td=171.86u
let ckd3_r = -1e30
meas tran ckd3_r when v(xpg.ckd3)=$&vh rise=1 td=156.6u

* Sampling edges in period 5 and at its end
let p1r_off = -1e30
meas tran p1r_off when v(P1R)=$&vh fall=1 td=293.94u
let p1r_on = -1e30
meas tran p1r_on when v(P1R)=$&vh rise=1 td=309.2u
let p1l_off = -1e30
meas tran p1l_off when v(P1L)=$&vh fall=1 td=293.94u
let p1l_on = -1e30
meas tran p1l_on when v(P1L)=$&vh rise=1 td=309.2u
let p2a_on = -1e30
meas tran p2a_on when v(P2A)=$&vh rise=1 td=293.94u
let p2a_off = -1e30
meas tran p2a_off when v(P2A)=$&vh fall=1 td=309.2u
let p2b_on = -1e30
meas tran p2b_on when v(P2B)=$&vh rise=1 td=293.94u
let p2b_off = -1e30
meas tran p2b_off when v(P2B)=$&vh fall=1 td=309.2u

* Conversion boundary at period 7
let hold_off = -1e30
meas tran hold_off when v(HOLD)=$&vh fall=1 td=339.72u
let vz_off = -1e30
meas tran vz_off when v(VZ)=$&vh fall=1 td=339.72u
let lat_on = -1e30
meas tran lat_on when v(LAT)=$&vh rise=1 td=339.72u
let rst_on = -1e30
meas tran rst_on when v(RST)=$&vh rise=1 td=339.72u
let rst_off = -1e30
meas tran rst_off when v(RST)=$&vh fall=1 td=354.98u
let p2a_on7 = -1e30
meas tran p2a_on7 when v(P2A)=$&vh rise=1 td=354.98u

* Trim bit before and after the latch opens
meas tran b8_held find v(B8) at=339.72u
meas tran b8_new find v(B8) at=354.98u
meas tran b0_held find v(B0) at=339.72u
meas tran b0_new find v(B0) at=354.98u

* Supply charge over whole periods
meas tran i_pd avg i(vdd) from=35.52u to=96.56u
meas tran i_p0 avg i(vdd) from=249.16u to=279.68u
meas tran i_mid avg i(vdd) from=279.68u to=310.2u
meas tran i_last avg i(vdd) from=310.2u to=340.72u

* Measures that failed
if clk_r < -1e29
  echo measure failed: clk_r
  let failed = failed + 1
end
if clk_f < -1e29
  echo measure failed: clk_f
  let failed = failed + 1
end
if ckd1_r < -1e29
  echo measure failed: ckd1_r
  let failed = failed + 1
end
if ckd1_f < -1e29
  echo measure failed: ckd1_f
  let failed = failed + 1
end
if ckd2_r < -1e29
  echo measure failed: ckd2_r
  let failed = failed + 1
end
if ckd2_f < -1e29
  echo measure failed: ckd2_f
  let failed = failed + 1
end
if ckd3_r < -1e29
  echo measure failed: ckd3_r
  let failed = failed + 1
end
if p1r_off < -1e29
  echo measure failed: p1r_off
  let failed = failed + 1
end
if p1r_on < -1e29
  echo measure failed: p1r_on
  let failed = failed + 1
end
if p1l_off < -1e29
  echo measure failed: p1l_off
  let failed = failed + 1
end
if p1l_on < -1e29
  echo measure failed: p1l_on
  let failed = failed + 1
end
if p2a_on < -1e29
  echo measure failed: p2a_on
  let failed = failed + 1
end
if p2a_off < -1e29
  echo measure failed: p2a_off
  let failed = failed + 1
end
if p2b_on < -1e29
  echo measure failed: p2b_on
  let failed = failed + 1
end
if p2b_off < -1e29
  echo measure failed: p2b_off
  let failed = failed + 1
end
if hold_off < -1e29
  echo measure failed: hold_off
  let failed = failed + 1
end
if vz_off < -1e29
  echo measure failed: vz_off
  let failed = failed + 1
end
if lat_on < -1e29
  echo measure failed: lat_on
  let failed = failed + 1
end
if rst_on < -1e29
  echo measure failed: rst_on
  let failed = failed + 1
end
if rst_off < -1e29
  echo measure failed: rst_off
  let failed = failed + 1
end
if p2a_on7 < -1e29
  echo measure failed: p2a_on7
  let failed = failed + 1
end

if failed = 0
  let d1 = (ckd1_r - clk_r) * 1e9
  let d1f = (ckd1_f - clk_f) * 1e9
  let d2 = (ckd2_r - ckd1_r) * 1e9
  let d2f = (ckd2_f - ckd1_f) * 1e9
  let d3 = (ckd3_r - ckd2_r) * 1e9
  echo d1_ns = $&d1
  echo d1_fall_ns = $&d1f
  echo d2_ns = $&d2
  echo d2_fall_ns = $&d2f
  echo d3_ns = $&d3

  * Non-overlap gaps
  let gap = (p2a_on - p1r_off) * 1e9
  let pair = 0
  let g = (p2a_on - p1r_off) * 1e9
  echo * gap P1R-P2A $&g ns
  if g < gap
    let gap = g
    let pair = 0
  end
  let g = (p2b_on - p1l_off) * 1e9
  echo * gap P1L-P2B $&g ns
  if g < gap
    let gap = g
    let pair = 1
  end
  let g = (p2b_on - p1r_off) * 1e9
  echo * gap P1R-P2B $&g ns
  if g < gap
    let gap = g
    let pair = 2
  end
  let g = (p1r_on - p2a_off) * 1e9
  echo * gap P2A-P1R $&g ns
  if g < gap
    let gap = g
    let pair = 3
  end
  let g = (p1l_on - p2b_off) * 1e9
  echo * gap P2B-P1L $&g ns
  if g < gap
    let gap = g
    let pair = 4
  end
  let g = (p1l_on - p2a_off) * 1e9
  echo * gap P2A-P1L $&g ns
  if g < gap
    let gap = g
    let pair = 5
  end
  let g = (p1r_on - p2b_off) * 1e9
  echo * gap P2B-P1R $&g ns
  if g < gap
    let gap = g
    let pair = 6
  end
  let g = (lat_on - hold_off) * 1e9
  echo * gap HOLD-LAT $&g ns
  if g < gap
    let gap = g
    let pair = 7
  end
  let g = (lat_on - vz_off) * 1e9
  echo * gap VZ-LAT $&g ns
  if g < gap
    let gap = g
    let pair = 8
  end
  let g = (rst_on - hold_off) * 1e9
  echo * gap HOLD-RST $&g ns
  if g < gap
    let gap = g
    let pair = 9
  end
  let g = (rst_on - vz_off) * 1e9
  echo * gap VZ-RST $&g ns
  if g < gap
    let gap = g
    let pair = 10
  end
  let g = (p2a_on7 - rst_off) * 1e9
  echo * gap RST-P2A $&g ns
  if g < gap
    let gap = g
    let pair = 11
  end
  echo gap_ns = $&gap

  * Boundary order
  let lat_after_vz = (lat_on - vz_off) * 1e9
  let lat_after_hold = (lat_on - hold_off) * 1e9
  let vz_after_hold = (vz_off - hold_off) * 1e9
  let rst_after_lat = (rst_on - lat_on) * 1e9
  echo vz_after_hold_ns = $&vz_after_hold
  echo lat_after_vz_ns = $&lat_after_vz
  echo lat_after_hold_ns = $&lat_after_hold
  echo rst_after_lat_ns = $&rst_after_lat
  let order = 0
  if vz_after_hold > 0 and lat_after_vz > 0 and rst_after_lat > 0
    let order = 1
  end
  echo order_ok = $&order

  * Trim latch holds mid-conversion and takes the new code in period 0
  let trim = 0
  if b8_held > vh and b0_held < vh and b8_new < vh and b0_new > vh
    let trim = 1
  end
  echo trim_latch_ok = $&trim

  * Supply current, one conversion of 17 periods weighted from periods 0, 1 and 16
  let ipg = -(i_p0 + 15 * i_mid + i_last) / 17 * 1e9
  let ipgpd = -i_pd * 1e9
  echo ipg_na = $&ipg
  echo ipg_pd_na = $&ipgpd
end
.endc

.end
