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

* Inverter, rotation line
* The NMOS at L = 2 um slows the falling edge, so that a unit's new switch closes only after
* its old one has opened, as with the two-stage driver.
.subckt sd_rot a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
.ends

* Two-input NAND
.subckt sd_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xna y a m vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xnb m b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
.ends

* Trim bit latch
* Transmission-gate D latch, transparent while en is high, holding otherwise. q_n and q
* come straight from the loop's two inverters, since they only drive the minimum-size
* gates of one CDAC switch.
.subckt sd_latch d en en_n q q_n vdd vss
* input gate, minimum size, since TQ's 2 kOhm drive charges its node in picoseconds
xgn d en x vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xgp d en_n x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* storage inverter, minimum size for one switch gate on q_n
xi1p q_n x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xi1n q_n x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* output inverter, minimum size for two switch gates and the loop on q
xi2p q q_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xi2n q q_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* feedback gate, 0.42/2
* L = 2 keeps the loop weaker than the input path while both gates conduct, one enable
* inverter delay at each edge of en.
xfn q en_n x vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xfp q en x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
.ends

.subckt swdrv VDD VSS PDQ SUQ READYQ
+ RA0 RA1 RA2 RA3 RA4 RA5 RA6 RA7 RA8 RA9 RA10 RA11 RA12 RA13 RA14 RA15
+ RB0 RB1 RB2 RB3 RB4 RB5 RB6 RB7 RB8 RB9 RB10 RB11 RB12 RB13 RB14 RB15
+ RC0 RC1 RC2 RC3 RC4 RC5 RC6 RC7 RC8 RC9 RC10 RC11 RC12 RC13 RC14 RC15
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
* The sequencer drives RA, RB and RC active high, so one inverter gives each active-low line.
xa0 RA0 SA_N0 VDD VSS sd_rot
xa1 RA1 SA_N1 VDD VSS sd_rot
xa2 RA2 SA_N2 VDD VSS sd_rot
xa3 RA3 SA_N3 VDD VSS sd_rot
xa4 RA4 SA_N4 VDD VSS sd_rot
xa5 RA5 SA_N5 VDD VSS sd_rot
xa6 RA6 SA_N6 VDD VSS sd_rot
xa7 RA7 SA_N7 VDD VSS sd_rot
xa8 RA8 SA_N8 VDD VSS sd_rot
xa9 RA9 SA_N9 VDD VSS sd_rot
xa10 RA10 SA_N10 VDD VSS sd_rot
xa11 RA11 SA_N11 VDD VSS sd_rot
xa12 RA12 SA_N12 VDD VSS sd_rot
xa13 RA13 SA_N13 VDD VSS sd_rot
xa14 RA14 SA_N14 VDD VSS sd_rot
xa15 RA15 SA_N15 VDD VSS sd_rot
xb0 RB0 SB_N0 VDD VSS sd_rot
xb1 RB1 SB_N1 VDD VSS sd_rot
xb2 RB2 SB_N2 VDD VSS sd_rot
xb3 RB3 SB_N3 VDD VSS sd_rot
xb4 RB4 SB_N4 VDD VSS sd_rot
xb5 RB5 SB_N5 VDD VSS sd_rot
xb6 RB6 SB_N6 VDD VSS sd_rot
xb7 RB7 SB_N7 VDD VSS sd_rot
xb8 RB8 SB_N8 VDD VSS sd_rot
xb9 RB9 SB_N9 VDD VSS sd_rot
xb10 RB10 SB_N10 VDD VSS sd_rot
xb11 RB11 SB_N11 VDD VSS sd_rot
xb12 RB12 SB_N12 VDD VSS sd_rot
xb13 RB13 SB_N13 VDD VSS sd_rot
xb14 RB14 SB_N14 VDD VSS sd_rot
xb15 RB15 SB_N15 VDD VSS sd_rot
xc0 RC0 SC_N0 VDD VSS sd_rot
xc1 RC1 SC_N1 VDD VSS sd_rot
xc2 RC2 SC_N2 VDD VSS sd_rot
xc3 RC3 SC_N3 VDD VSS sd_rot
xc4 RC4 SC_N4 VDD VSS sd_rot
xc5 RC5 SC_N5 VDD VSS sd_rot
xc6 RC6 SC_N6 VDD VSS sd_rot
xc7 RC7 SC_N7 VDD VSS sd_rot
xc8 RC8 SC_N8 VDD VSS sd_rot
xc9 RC9 SC_N9 VDD VSS sd_rot
xc10 RC10 SC_N10 VDD VSS sd_rot
xc11 RC11 SC_N11 VDD VSS sd_rot
xc12 RC12 SC_N12 VDD VSS sd_rot
xc13 RC13 SC_N13 VDD VSS sd_rot
xc14 RC14 SC_N14 VDD VSS sd_rot
xc15 RC15 SC_N15 VDD VSS sd_rot

* Trim latch
* The latch also follows TQ in power-down, so it never starts from an undefined state.
xlen LAT_N PD_N lat_en VDD VSS sd_nand2
xlenn lat_en lat_en_n VDD VSS sd_inv
xt0 TQ0 lat_en lat_en_n B0 B0_N VDD VSS sd_latch
xt1 TQ1 lat_en lat_en_n B1 B1_N VDD VSS sd_latch
xt2 TQ2 lat_en lat_en_n B2 B2_N VDD VSS sd_latch
xt3 TQ3 lat_en lat_en_n B3 B3_N VDD VSS sd_latch
xt4 TQ4 lat_en lat_en_n B4 B4_N VDD VSS sd_latch
xt5 TQ5 lat_en lat_en_n B5 B5_N VDD VSS sd_latch
xt6 TQ6 lat_en lat_en_n B6 B6_N VDD VSS sd_latch
xt7 TQ7 lat_en lat_en_n B7 B7_N VDD VSS sd_latch
xt8 TQ8 lat_en lat_en_n B8 B8_N VDD VSS sd_latch

.ends swdrv
