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
