* Coeta averaging integrator

* Unit cell, 2 um by 2 um MIM (9.25 fF), the CDAC's own cell, top plate first
.subckt integ_u1 top bot
xc top bot sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends

* Groups of unit cells
* Each group is one kit instance of N unit cells in parallel: m multiplies the cell, and
* mult gives the kit's mismatch of N unit areas, so the group simulates as one element
* (see CI time in doc/design_notes.md).
.subckt integ_u2 top bot
xc top bot sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=2 m=2
.ends
.subckt integ_u8 top bot
xc top bot sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=8 m=8
.ends
.subckt integ_u32 top bot
xc top bot sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=32 m=32
.ends
.subckt integ_u128 top bot
xc top bot sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=128 m=128
.ends
.subckt integ_u512 top bot
xc top bot sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=512 m=512
.ends

* Tuning group of Ci's fixed part, 38 units
.subckt integ_tune top bot
x0 top bot integ_u8
x1 top bot integ_u8
x2 top bot integ_u8
x3 top bot integ_u8
x4 top bot integ_u2
x5 top bot integ_u2
x6 top bot integ_u2
.ends

* Transmission gate, minimum width, L for low leakage on the held nodes
.subckt integ_tgate A B EN EN_N VDD VSS
xn A EN B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp A EN_N B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* Clear switch, two NMOS of 0.42/4 in series
* OUT holds its level for 17 periods with this switch off. A single 0.42/0.3 device leaked
* about 4 pA at fast_hot (OUT fell 39 uV a period); the long stack leaks about 0.3 pA.
.subckt integ_clr A B EN VSS
xn1 A EN m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 m EN B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* Precharge resistor, eight segments of 56.8 kOhm
.subckt integ_r8 a b vss
xr0 a m1 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=50
xr1 m1 m2 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=50
xr2 m2 m3 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=50
xr3 m3 m4 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=50
xr4 m4 m5 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=50
xr5 m5 m6 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=50
xr6 m6 m7 vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=50
xr7 m7 b vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=50
.ends

* NMOS switch for nodes at or below VCM
.subckt integ_nsw A B EN VSS
xn A EN B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt integrator VDD VSS VCORE VCM REF SUM OTAOUT OUT P1R P1R_N P1L P1L_N P2A P2A_N P2B P2B_N RST RST_N VZ VZ_N HOLD HOLD_N PRE PRE_N CLR CLR_N
* Cs, 100 units (0.925 pF), left plate CL, right plate CR on the summing side
* 100 units put Ci(mid) near the middle of the 2000 to 2038 units that both the 0.3 mV
* step and the 150 mV range allow. That needs Cs between 75.0/VCORE0 and 76.4/VCORE0 units.
xcs0 CR CL integ_u32
xcs1 CR CL integ_u32
xcs2 CR CL integ_u32
xcs3 CR CL integ_u2
xcs4 CR CL integ_u2

* Fixed part of Ci, 1766 units (16.3 pF), top plates on SUM
* With the CDAC at mid-code Ci is 2021 units. G = 16*100/2021 = 0.7917 takes the core
* level VCORE0 = 0.761 V at tt to 0.6025 V, which the summing node's parasitic
* (Cp*VCM/Ci, about 3 mV) brings to 0.600 V. Ci(mid) = 2667*(VCORE0 - 3.2 mV) units,
* so a retune changes only the tuning group (13 units for 5 mV).
xci0 SUM OTAOUT integ_u512
xci1 SUM OTAOUT integ_u512
xci2 SUM OTAOUT integ_u512
xci3 SUM OTAOUT integ_u128
xci4 SUM OTAOUT integ_u32
xci5 SUM OTAOUT integ_u32
xci6 SUM OTAOUT integ_tune

* Sampling, phase 1
* The right plate opens first, at the falling edge, so the sample does not
* depend on the left switch's charge.
xs1r CR VSS P1R VSS integ_nsw
xs1l CL VCORE P1L P1L_N VDD VSS integ_tgate

* Integration, phase 2
* The right plate joins SUM before the left plate moves to VCM.
xs2a CR SUM P2A VSS integ_nsw
xs2b CL VCM P2B VSS integ_nsw

* Ci reset
xsrst OTAOUT SUM RST RST_N VDD VSS integ_tgate

* REF step, VCM or VSS
xsrv REF VCM VZ_N VSS integ_nsw
xsrz REF VSS VZ VSS integ_nsw

* Hold and clear
xshold OTAOUT OUT HOLD HOLD_N VDD VSS integ_tgate
xsclr OUT VSS CLR VSS integ_clr

* Precharge through 3.6 MOhm
* With OUT, Ch and the load (3.2 pF) at 0 V, a plain switch pulls VCORE down to about
* 0.06 V and trips the start-up sensor. The string limits the current to about 0.2 uA
* (tau about 12 us), and the precharge window of 13 periods still spans over 30 tau.
xrpre0 VCORE pre1 VSS integ_r8
xrpre1 pre1 pre2 VSS integ_r8
xrpre2 pre2 pre3 VSS integ_r8
xrpre3 pre3 pre4 VSS integ_r8
xrpre4 pre4 pre5 VSS integ_r8
xrpre5 pre5 pre6 VSS integ_r8
xrpre6 pre6 pre7 VSS integ_r8
xrpre7 pre7 pre8 VSS integ_r8
xspre pre8 OUT PRE PRE_N VDD VSS integ_tgate

* Ch, 2.0 pF
xch OUT VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.ends
