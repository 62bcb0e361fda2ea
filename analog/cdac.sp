* Coeta trim CDAC

* Unit cell, 2 um by 2 um MIM (9.25 fF), top plate first
.subckt cdac_u1 top bot
xc top bot sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends

* Binary groups of unit cells
* Each group is one kit instance of N unit cells in parallel: m multiplies the cell, and
* mult gives the kit's mismatch of N unit areas, so the group simulates as one element
* (see CI time in doc/design_notes.md).
.subckt cdac_u2 top bot
xc top bot sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=2 m=2
.ends
.subckt cdac_u4 top bot
xc top bot sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=4 m=4
.ends
.subckt cdac_u8 top bot
xc top bot sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=8 m=8
.ends
.subckt cdac_u16 top bot
xc top bot sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=16 m=16
.ends
.subckt cdac_u32 top bot
xc top bot sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=32 m=32
.ends
.subckt cdac_u64 top bot
xc top bot sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=64 m=64
.ends
.subckt cdac_u128 top bot
xc top bot sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=128 m=128
.ends
.subckt cdac_u256 top bot
xc top bot sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=256 m=256
.ends

* Bit switch pair
* B high puts the bit's bottom plate on REF (out of Ci), B low on OTAOUT (in Ci),
* so OUT rises with the code. OTAOUT swings 0.3 V to 0.9 V, so that side is a
* transmission gate; REF stays at or below VCM and needs only an NMOS.
.subckt cdac_switch BOT OTAOUT REF B B_N VDD VSS
* on OTAOUT side, minimum width, L for low leakage
xn1 BOT B_N OTAOUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 BOT B OTAOUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* on REF side, 0 V to 0.3 V
xn2 BOT B REF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt cdac SUM OTAOUT REF B0 B1 B2 B3 B4 B5 B6 B7 B8 B0_N B1_N B2_N B3_N B4_N B5_N B6_N B7_N B8_N VDD VSS
* Bits, top plates on SUM
xc0 SUM bot0 cdac_u1
xc1 SUM bot1 cdac_u2
xc2 SUM bot2 cdac_u4
xc3 SUM bot3 cdac_u8
xc4 SUM bot4 cdac_u16
xc5 SUM bot5 cdac_u32
xc6 SUM bot6 cdac_u64
xc7 SUM bot7 cdac_u128
xc8 SUM bot8 cdac_u256

* Switches
xs0 bot0 OTAOUT REF B0 B0_N VDD VSS cdac_switch
xs1 bot1 OTAOUT REF B1 B1_N VDD VSS cdac_switch
xs2 bot2 OTAOUT REF B2 B2_N VDD VSS cdac_switch
xs3 bot3 OTAOUT REF B3 B3_N VDD VSS cdac_switch
xs4 bot4 OTAOUT REF B4 B4_N VDD VSS cdac_switch
xs5 bot5 OTAOUT REF B5 B5_N VDD VSS cdac_switch
xs6 bot6 OTAOUT REF B6 B6_N VDD VSS cdac_switch
xs7 bot7 OTAOUT REF B7 B7_N VDD VSS cdac_switch
xs8 bot8 OTAOUT REF B8 B8_N VDD VSS cdac_switch
.ends
