* Coeta refgen: weak-inversion core with rotated unit array

.subckt refgen VDD VSS PD PD_N SU
+ SA_N0 SA_N1 SA_N2 SA_N3 SA_N4 SA_N5 SA_N6 SA_N7 SA_N8 SA_N9 SA_N10 SA_N11 SA_N12 SA_N13 SA_N14 SA_N15
+ SB_N0 SB_N1 SB_N2 SB_N3 SB_N4 SB_N5 SB_N6 SB_N7 SB_N8 SB_N9 SB_N10 SB_N11 SB_N12 SB_N13 SB_N14 SB_N15
+ SC_N0 SC_N1 SC_N2 SC_N3 SC_N4 SC_N5 SC_N6 SC_N7 SC_N8 SC_N9 SC_N10 SC_N11 SC_N12 SC_N13 SC_N14 SC_N15
+ VCORE PGATE

* Core pair
* M1 (one unit) is the diode on branch B, ten units of current; M2 (ten units) carries branch A,
* one unit of current, over Rptat. The density ratio is 100, so Rptat sees about 140 mV at 27 C.
* W/L = 40 keeps M1 near weak inversion at 1 uA; 160 um2 a unit sets the flicker noise.
xm1 vg vg VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6 nf=1
xm2_0 da vg sp VSS sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6 nf=1
xm2_1 da vg sp VSS sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6 nf=1
xm2_2 da vg sp VSS sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6 nf=1
xm2_3 da vg sp VSS sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6 nf=1
xm2_4 da vg sp VSS sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6 nf=1
xm2_5 da vg sp VSS sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6 nf=1
xm2_6 da vg sp VSS sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6 nf=1
xm2_7 da vg sp VSS sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6 nf=1
xm2_8 da vg sp VSS sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6 nf=1
xm2_9 da vg sp VSS sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6 nf=1

* Rptat, 129 segments
* Rptat and Rout use one segment (w=0.35 l=10, about 10.9 kOhm), so the layout draws them alike.
* The segments are res_high_po_0p35, the device that Magic's generator draws and extracts for a
* 0.35 um body; netgen keeps it apart from res_high_po, so LVS needs this name.
* The segment count of Rout sets the slope: one segment moves the tc by about 20 ppm/C.
xrp0 sp rp1 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp1 rp1 rp2 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp2 rp2 rp3 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp3 rp3 rp4 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp4 rp4 rp5 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp5 rp5 rp6 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp6 rp6 rp7 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp7 rp7 rp8 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp8 rp8 rp9 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp9 rp9 rp10 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp10 rp10 rp11 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp11 rp11 rp12 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp12 rp12 rp13 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp13 rp13 rp14 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp14 rp14 rp15 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp15 rp15 rp16 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp16 rp16 rp17 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp17 rp17 rp18 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp18 rp18 rp19 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp19 rp19 rp20 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp20 rp20 rp21 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp21 rp21 rp22 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp22 rp22 rp23 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp23 rp23 rp24 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp24 rp24 rp25 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp25 rp25 rp26 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp26 rp26 rp27 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp27 rp27 rp28 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp28 rp28 rp29 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp29 rp29 rp30 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp30 rp30 rp31 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp31 rp31 rp32 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp32 rp32 rp33 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp33 rp33 rp34 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp34 rp34 rp35 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp35 rp35 rp36 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp36 rp36 rp37 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp37 rp37 rp38 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp38 rp38 rp39 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp39 rp39 rp40 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp40 rp40 rp41 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp41 rp41 rp42 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp42 rp42 rp43 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp43 rp43 rp44 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp44 rp44 rp45 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp45 rp45 rp46 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp46 rp46 rp47 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp47 rp47 rp48 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp48 rp48 rp49 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp49 rp49 rp50 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp50 rp50 rp51 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp51 rp51 rp52 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp52 rp52 rp53 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp53 rp53 rp54 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp54 rp54 rp55 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp55 rp55 rp56 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp56 rp56 rp57 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp57 rp57 rp58 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp58 rp58 rp59 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp59 rp59 rp60 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp60 rp60 rp61 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp61 rp61 rp62 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp62 rp62 rp63 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp63 rp63 rp64 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp64 rp64 rp65 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp65 rp65 rp66 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp66 rp66 rp67 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp67 rp67 rp68 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp68 rp68 rp69 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp69 rp69 rp70 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp70 rp70 rp71 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp71 rp71 rp72 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp72 rp72 rp73 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp73 rp73 rp74 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp74 rp74 rp75 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp75 rp75 rp76 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp76 rp76 rp77 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp77 rp77 rp78 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp78 rp78 rp79 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp79 rp79 rp80 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp80 rp80 rp81 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp81 rp81 rp82 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp82 rp82 rp83 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp83 rp83 rp84 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp84 rp84 rp85 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp85 rp85 rp86 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp86 rp86 rp87 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp87 rp87 rp88 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp88 rp88 rp89 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp89 rp89 rp90 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp90 rp90 rp91 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp91 rp91 rp92 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp92 rp92 rp93 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp93 rp93 rp94 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp94 rp94 rp95 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp95 rp95 rp96 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp96 rp96 rp97 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp97 rp97 rp98 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp98 rp98 rp99 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp99 rp99 rp100 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp100 rp100 rp101 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp101 rp101 rp102 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp102 rp102 rp103 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp103 rp103 rp104 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp104 rp104 rp105 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp105 rp105 rp106 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp106 rp106 rp107 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp107 rp107 rp108 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp108 rp108 rp109 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp109 rp109 rp110 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp110 rp110 rp111 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp111 rp111 rp112 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp112 rp112 rp113 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp113 rp113 rp114 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp114 rp114 rp115 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp115 rp115 rp116 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp116 rp116 rp117 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp117 rp117 rp118 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp118 rp118 rp119 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp119 rp119 rp120 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp120 rp120 rp121 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp121 rp121 rp122 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp122 rp122 rp123 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp123 rp123 rp124 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp124 rp124 rp125 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp125 rp125 rp126 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp126 rp126 rp127 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp127 rp127 rp128 VSS sky130_fd_pr__res_high_po_0p35 l=10
xrp128 rp128 VSS VSS sky130_fd_pr__res_high_po_0p35 l=10

* Output branch, Rout of 50 segments
xro0 VCORE ro1 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro1 ro1 ro2 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro2 ro2 ro3 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro3 ro3 ro4 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro4 ro4 ro5 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro5 ro5 ro6 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro6 ro6 ro7 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro7 ro7 ro8 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro8 ro8 ro9 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro9 ro9 ro10 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro10 ro10 ro11 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro11 ro11 ro12 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro12 ro12 ro13 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro13 ro13 ro14 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro14 ro14 ro15 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro15 ro15 ro16 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro16 ro16 ro17 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro17 ro17 ro18 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro18 ro18 ro19 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro19 ro19 ro20 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro20 ro20 ro21 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro21 ro21 ro22 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro22 ro22 ro23 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro23 ro23 ro24 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro24 ro24 ro25 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro25 ro25 ro26 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro26 ro26 ro27 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro27 ro27 ro28 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro28 ro28 ro29 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro29 ro29 ro30 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro30 ro30 ro31 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro31 ro31 ro32 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro32 ro32 ro33 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro33 ro33 ro34 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro34 ro34 ro35 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro35 ro35 ro36 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro36 ro36 ro37 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro37 ro37 ro38 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro38 ro38 ro39 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro39 ro39 ro40 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro40 ro40 ro41 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro41 ro41 ro42 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro42 ro42 ro43 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro43 ro43 ro44 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro44 ro44 ro45 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro45 ro45 ro46 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro46 ro46 ro47 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro47 ro47 ro48 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro48 ro48 ro49 VSS sky130_fd_pr__res_high_po_0p35 l=10
xro49 ro49 g6 VSS sky130_fd_pr__res_high_po_0p35 l=10
* M6 at 500 nA, W/L = 10; its Vgs is the CTAT term
xm6 g6 g6 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1

* Unit array and rotation switches
* Units are long (W/L = 1.5/12) for matching; W = 1 with L above 6 fails the ss model check.
* Switches are 4/0.5 for about 1.0 V of Vsg at 100 nA. They sit in saturation with their
* gates at VSS, so they cascode the units and every unit drain sits near 1.0 V whichever
* branch it feeds.
xu0 u0 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xsa0 da SA_N0 u0 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsb0 vg SB_N0 u0 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsc0 VCORE SC_N0 u0 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xu1 u1 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xsa1 da SA_N1 u1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsb1 vg SB_N1 u1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsc1 VCORE SC_N1 u1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xu2 u2 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xsa2 da SA_N2 u2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsb2 vg SB_N2 u2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsc2 VCORE SC_N2 u2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xu3 u3 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xsa3 da SA_N3 u3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsb3 vg SB_N3 u3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsc3 VCORE SC_N3 u3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xu4 u4 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xsa4 da SA_N4 u4 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsb4 vg SB_N4 u4 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsc4 VCORE SC_N4 u4 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xu5 u5 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xsa5 da SA_N5 u5 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsb5 vg SB_N5 u5 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsc5 VCORE SC_N5 u5 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xu6 u6 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xsa6 da SA_N6 u6 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsb6 vg SB_N6 u6 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsc6 VCORE SC_N6 u6 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xu7 u7 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xsa7 da SA_N7 u7 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsb7 vg SB_N7 u7 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsc7 VCORE SC_N7 u7 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xu8 u8 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xsa8 da SA_N8 u8 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsb8 vg SB_N8 u8 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsc8 VCORE SC_N8 u8 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xu9 u9 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xsa9 da SA_N9 u9 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsb9 vg SB_N9 u9 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsc9 VCORE SC_N9 u9 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xu10 u10 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xsa10 da SA_N10 u10 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsb10 vg SB_N10 u10 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsc10 VCORE SC_N10 u10 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xu11 u11 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xsa11 da SA_N11 u11 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsb11 vg SB_N11 u11 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsc11 VCORE SC_N11 u11 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xu12 u12 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xsa12 da SA_N12 u12 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsb12 vg SB_N12 u12 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsc12 VCORE SC_N12 u12 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xu13 u13 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xsa13 da SA_N13 u13 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsb13 vg SB_N13 u13 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsc13 VCORE SC_N13 u13 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xu14 u14 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xsa14 da SA_N14 u14 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsb14 vg SB_N14 u14 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsc14 VCORE SC_N14 u14 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xu15 u15 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xsa15 da SA_N15 u15 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsb15 vg SB_N15 u15 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xsc15 VCORE SC_N15 u15 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* Loop amplifier
* Single stage, NMOS input, PMOS mirror load. The inputs sit at VG (0.40 V to 0.50 V over the
* corners), so the pair is lvt to leave the tail about 0.15 V. The tail mirrors M1 at 1/133,
* about 6 nA, which sets the unity-gain frequency near 10 kHz with Cc.
xat at vg VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1
xa1 am da at VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xa2 ao vg at VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xa3 am am VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xa4 ao am VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* The amplifier reaches PGATE through one resistor segment. It carries no DC current, and the
* loop bench breaks the loop across it.
xrao ao PGATE VSS sky130_fd_pr__res_high_po_0p35 l=10
* Miller capacitor, about 1 pF, from PGATE to the branch A drain
xcc PGATE da sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* Clamp the branch A drain to about 0.35 V above VG. At start-up the units overshoot, DA
* rails high and the amplifier slews it back at 6 nA into Cc; the clamp shortens that slew.
* It has no drain-source voltage in normal operation, so it carries no current then.
xcl da da vg VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* Start-up sensing
* A copy of the unit current (0.42/16, about 0.2 of a unit) pulls Y up against xs2, a small
* replica of M6 on VCORE. VCORE carries the PTAT drop on Rout, so xs2 grows faster than the
* copy and holds Y at VSS down to 0.20 to 0.34 of the nominal current (over the corners).
* Below that Y rises and xs4 pulls PGATE down. The threshold rests on Rout and the
* xs2/M6 ratio, not on an absolute Vth. At zero current xs1 is off too, so only xs3 on a
* rising supply or xs7 in power-down raises Y.
xs1 y PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xs2 y VCORE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* Hold Y to VDD with about 0.2 pF. Y then follows a supply ramp or dip upwards and starts the
* core, and the Cs kick on VCORE (a few us) cannot raise it to the injector threshold.
xs3 VDD y sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xs4 PGATE y sk VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* Start-up pulse
* SU pulls PGATE only while Y says the core is below its threshold. Alone it held PGATE
* low for two whole cycles, drove VCORE to 1.7 V and delayed settling past 300 us.
xs5 PGATE SU su_y VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xs5y su_y y sk VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xs6 sk PD_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* Preset Y high in power-down, so the injector fires as soon as PD falls
xs7 y PD_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* Power-down, long devices since they see VDD
xp1 PGATE PD_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xp2 vg PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

.ends refgen
