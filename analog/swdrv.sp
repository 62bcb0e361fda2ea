* Coeta switch drivers

* Inverter, first stage
* L = 1 um keeps each gate at picoamps of leakage at ff, 70 C.
.subckt sd_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
.ends

* Inverter, line driver
* The wider PMOS matches the NMOS edge on a 20 fF to 50 fF line.
.subckt sd_drv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
.ends

* Inverter, trim enable line
* Four times the minimum, for the nine latches' local enable pairs, about 130 fF of gates.
.subckt sd_enbuf a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
.ends

* Two-input NAND
.subckt sd_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xna y a m vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xnb m b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
.ends

* Clocked inverter, output y = not a while en is high and en_n low
* Minimum size, since it drives only the gates inside its own latch. The clock pair sits
* next to the output, so a closed gate leaves y with no charge sharing from the data
* devices.
.subckt sd_cinv a en en_n y vdd vss
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpc y en_n m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xnc y en k vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xna k a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
.ends

* Trim bit latch
* Transparent while lat_n is low, holding otherwise. Each latch makes its own enable pair
* from the shared lat_n, so en_n lags en by one lightly loaded inverter. The input and
* the feedback are clocked inverters on opposite phases of that pair: while the two
* overlap, only the NMOS halves (opening) or only the PMOS halves (closing) of both
* conduct, so neither edge has a fight, whatever the data. q and q_n are buffered from
* the storage nodes s_n and s, so the CDAC switch gates neither load nor kick them.
.subckt sd_latch d lat_n q q_n vdd vss
* enable pair, local
* en drives two clock gates and the next inverter, about 20 fF; the 0.84 NMOS makes its
* falling edge, which sets the overlap at the close, as fast as its rising edge
xen_p en lat_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xen_n en lat_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* en_n drives two clock gates, about 8 fF; its delay is the overlap of the pair
xenn_p en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xenn_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* input, clocked inverter, minimum size
xin d en en_n s_n vdd vss sd_cinv
* storage inverter, minimum size: s drives only the feedback and the B_N buffer
xsp s s_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xsn s s_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* feedback, clocked inverter on the opposite phase, minimum size
xfb s en_n en s_n vdd vss sd_cinv
* output buffers, minimum size for one CDAC switch (two gates on q, one on q_n) and wire
xqp q s_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xqn q s_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xqnp q_n s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xqnn q_n s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
.ends

.subckt swdrv VDD VSS PDQ SUQ READYQ
+ RA_N0 RA_N1 RA_N2 RA_N3 RA_N4 RA_N5 RA_N6 RA_N7 RA_N8 RA_N9 RA_N10 RA_N11 RA_N12 RA_N13 RA_N14 RA_N15
+ RB_N0 RB_N1 RB_N2 RB_N3 RB_N4 RB_N5 RB_N6 RB_N7 RB_N8 RB_N9 RB_N10 RB_N11 RB_N12 RB_N13 RB_N14 RB_N15
+ RC_N0 RC_N1 RC_N2 RC_N3 RC_N4 RC_N5 RC_N6 RC_N7 RC_N8 RC_N9 RC_N10 RC_N11 RC_N12 RC_N13 RC_N14 RC_N15
+ TQ0 TQ1 TQ2 TQ3 TQ4 TQ5 TQ6 TQ7 TQ8 LAT LAT_N PD PD_N SU READY
+ SA_N0 SA_N1 SA_N2 SA_N3 SA_N4 SA_N5 SA_N6 SA_N7 SA_N8 SA_N9 SA_N10 SA_N11 SA_N12 SA_N13 SA_N14 SA_N15
+ SB_N0 SB_N1 SB_N2 SB_N3 SB_N4 SB_N5 SB_N6 SB_N7 SB_N8 SB_N9 SB_N10 SB_N11 SB_N12 SB_N13 SB_N14 SB_N15
+ SC_N0 SC_N1 SC_N2 SC_N3 SC_N4 SC_N5 SC_N6 SC_N7 SC_N8 SC_N9 SC_N10 SC_N11 SC_N12 SC_N13 SC_N14 SC_N15
+ B0 B1 B2 B3 B4 B5 B6 B7 B8
+ B0_N B1_N B2_N B3_N B4_N B5_N B6_N B7_N B8_N

* Power-down
xpd1 PDQ PD_N VDD VSS sd_drv
xpd2 PD_N PD VDD VSS sd_drv

* Start-up pulse and READY pin
xsu1 SUQ su_n VDD VSS sd_inv
xsu2 su_n SU VDD VSS sd_drv
xrd1 READYQ ready_n VDD VSS sd_inv
xrd2 ready_n READY VDD VSS sd_drv

* Rotation lines
xa0i RA_N0 a0_m VDD VSS sd_inv
xa0o a0_m SA_N0 VDD VSS sd_drv
xa1i RA_N1 a1_m VDD VSS sd_inv
xa1o a1_m SA_N1 VDD VSS sd_drv
xa2i RA_N2 a2_m VDD VSS sd_inv
xa2o a2_m SA_N2 VDD VSS sd_drv
xa3i RA_N3 a3_m VDD VSS sd_inv
xa3o a3_m SA_N3 VDD VSS sd_drv
xa4i RA_N4 a4_m VDD VSS sd_inv
xa4o a4_m SA_N4 VDD VSS sd_drv
xa5i RA_N5 a5_m VDD VSS sd_inv
xa5o a5_m SA_N5 VDD VSS sd_drv
xa6i RA_N6 a6_m VDD VSS sd_inv
xa6o a6_m SA_N6 VDD VSS sd_drv
xa7i RA_N7 a7_m VDD VSS sd_inv
xa7o a7_m SA_N7 VDD VSS sd_drv
xa8i RA_N8 a8_m VDD VSS sd_inv
xa8o a8_m SA_N8 VDD VSS sd_drv
xa9i RA_N9 a9_m VDD VSS sd_inv
xa9o a9_m SA_N9 VDD VSS sd_drv
xa10i RA_N10 a10_m VDD VSS sd_inv
xa10o a10_m SA_N10 VDD VSS sd_drv
xa11i RA_N11 a11_m VDD VSS sd_inv
xa11o a11_m SA_N11 VDD VSS sd_drv
xa12i RA_N12 a12_m VDD VSS sd_inv
xa12o a12_m SA_N12 VDD VSS sd_drv
xa13i RA_N13 a13_m VDD VSS sd_inv
xa13o a13_m SA_N13 VDD VSS sd_drv
xa14i RA_N14 a14_m VDD VSS sd_inv
xa14o a14_m SA_N14 VDD VSS sd_drv
xa15i RA_N15 a15_m VDD VSS sd_inv
xa15o a15_m SA_N15 VDD VSS sd_drv
xb0i RB_N0 b0_m VDD VSS sd_inv
xb0o b0_m SB_N0 VDD VSS sd_drv
xb1i RB_N1 b1_m VDD VSS sd_inv
xb1o b1_m SB_N1 VDD VSS sd_drv
xb2i RB_N2 b2_m VDD VSS sd_inv
xb2o b2_m SB_N2 VDD VSS sd_drv
xb3i RB_N3 b3_m VDD VSS sd_inv
xb3o b3_m SB_N3 VDD VSS sd_drv
xb4i RB_N4 b4_m VDD VSS sd_inv
xb4o b4_m SB_N4 VDD VSS sd_drv
xb5i RB_N5 b5_m VDD VSS sd_inv
xb5o b5_m SB_N5 VDD VSS sd_drv
xb6i RB_N6 b6_m VDD VSS sd_inv
xb6o b6_m SB_N6 VDD VSS sd_drv
xb7i RB_N7 b7_m VDD VSS sd_inv
xb7o b7_m SB_N7 VDD VSS sd_drv
xb8i RB_N8 b8_m VDD VSS sd_inv
xb8o b8_m SB_N8 VDD VSS sd_drv
xb9i RB_N9 b9_m VDD VSS sd_inv
xb9o b9_m SB_N9 VDD VSS sd_drv
xb10i RB_N10 b10_m VDD VSS sd_inv
xb10o b10_m SB_N10 VDD VSS sd_drv
xb11i RB_N11 b11_m VDD VSS sd_inv
xb11o b11_m SB_N11 VDD VSS sd_drv
xb12i RB_N12 b12_m VDD VSS sd_inv
xb12o b12_m SB_N12 VDD VSS sd_drv
xb13i RB_N13 b13_m VDD VSS sd_inv
xb13o b13_m SB_N13 VDD VSS sd_drv
xb14i RB_N14 b14_m VDD VSS sd_inv
xb14o b14_m SB_N14 VDD VSS sd_drv
xb15i RB_N15 b15_m VDD VSS sd_inv
xb15o b15_m SB_N15 VDD VSS sd_drv
xc0i RC_N0 c0_m VDD VSS sd_inv
xc0o c0_m SC_N0 VDD VSS sd_drv
xc1i RC_N1 c1_m VDD VSS sd_inv
xc1o c1_m SC_N1 VDD VSS sd_drv
xc2i RC_N2 c2_m VDD VSS sd_inv
xc2o c2_m SC_N2 VDD VSS sd_drv
xc3i RC_N3 c3_m VDD VSS sd_inv
xc3o c3_m SC_N3 VDD VSS sd_drv
xc4i RC_N4 c4_m VDD VSS sd_inv
xc4o c4_m SC_N4 VDD VSS sd_drv
xc5i RC_N5 c5_m VDD VSS sd_inv
xc5o c5_m SC_N5 VDD VSS sd_drv
xc6i RC_N6 c6_m VDD VSS sd_inv
xc6o c6_m SC_N6 VDD VSS sd_drv
xc7i RC_N7 c7_m VDD VSS sd_inv
xc7o c7_m SC_N7 VDD VSS sd_drv
xc8i RC_N8 c8_m VDD VSS sd_inv
xc8o c8_m SC_N8 VDD VSS sd_drv
xc9i RC_N9 c9_m VDD VSS sd_inv
xc9o c9_m SC_N9 VDD VSS sd_drv
xc10i RC_N10 c10_m VDD VSS sd_inv
xc10o c10_m SC_N10 VDD VSS sd_drv
xc11i RC_N11 c11_m VDD VSS sd_inv
xc11o c11_m SC_N11 VDD VSS sd_drv
xc12i RC_N12 c12_m VDD VSS sd_inv
xc12o c12_m SC_N12 VDD VSS sd_drv
xc13i RC_N13 c13_m VDD VSS sd_inv
xc13o c13_m SC_N13 VDD VSS sd_drv
xc14i RC_N14 c14_m VDD VSS sd_inv
xc14o c14_m SC_N14 VDD VSS sd_drv
xc15i RC_N15 c15_m VDD VSS sd_inv
xc15o c15_m SC_N15 VDD VSS sd_drv

* Trim latch
* The latch also follows TQ in power-down, so it never starts from an undefined state.
* tlat_n is low while LAT or PD is high, and drives the nine local enable pairs (about
* 130 fF of gates).
xlen LAT_N PD_N lat_en VDD VSS sd_nand2
xlenb lat_en tlat_n VDD VSS sd_enbuf
xt0 TQ0 tlat_n B0 B0_N VDD VSS sd_latch
xt1 TQ1 tlat_n B1 B1_N VDD VSS sd_latch
xt2 TQ2 tlat_n B2 B2_N VDD VSS sd_latch
xt3 TQ3 tlat_n B3 B3_N VDD VSS sd_latch
xt4 TQ4 tlat_n B4 B4_N VDD VSS sd_latch
xt5 TQ5 tlat_n B5 B5_N VDD VSS sd_latch
xt6 TQ6 tlat_n B6 B6_N VDD VSS sd_latch
xt7 TQ7 tlat_n B7 B7_N VDD VSS sd_latch
xt8 TQ8 tlat_n B8 B8_N VDD VSS sd_latch

.ends swdrv
