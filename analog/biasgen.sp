* Coeta bias and VCM generator

.subckt biasgen VDD VSS PD PD_N PGATE NBIAS VCM

* NBIAS branch
xmp1 a1 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ one core unit, 100 nA
xsw1 a1 PD NBIAS VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drain side, so it adds no mirror error
xmn1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ two copies of the OTA's 50 nA device
xmn2 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* VCM branch
xmp2 a2 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ two core units, 200 nA
xmp3 a2 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xsw2 a2 PD VCM VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xmv VCM VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=82.32 ps=82.32 nf=4 $ Vgs near 0.3 V, 1/gm about 170 kOhm

* VCM pull-up follower
* The diode alone sinks well but sources only its 200 nA, while REF's return from VSS takes
* up to 1.8 pC from VCM (511 unused CDAC units), which would need 9 us to restore. The
* follower sources exponentially more as VCM dips and idles at a fraction of the diode's
* current, since it is a quarter of its replica.
xmp4 a3 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ one core unit, 100 nA
xsw3 a3 PD vg VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xmr2 vg vg vx VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ replica of the follower at 100 nA
xmr1 vx vx VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 nf=2 $ half of the VCM diode, same density
xmf VDD vg VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ quarter of the replica, about 20 nA at rest
xpd3 vg PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* VCM decoupling
xcd VCM VSS sky130_fd_pr__cap_mim_m3_1 w=52 l=52 $ 5.5 pF, tau about 1.1 us with Cs

* Power-down
xpd1 NBIAS PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xpd2 VCM PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
.ends biasgen
