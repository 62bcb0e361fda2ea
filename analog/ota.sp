* Coeta integrator OTA

.subckt ota VDD VSS PD PD_N INP INN OUT NBIAS

* PMOS bias from NBIAS
xmb1 pbs NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ half of the biasgen diode, 50 nA
xmb2 PB PD_N pbs VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ opens the bias leg in power-down
xmb3 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ one PMOS unit, 50 nA

* Tail
xmt tail PB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=13.74 ps=13.74 nf=3 $ three units, 150 nA

* Input pair
* The pair's bodies sit at VDD, not at the tail, so that body effect lifts the tail about 0.2 V and
* keeps the pair saturated with both inputs at 0 V.
xm1 x1 INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ lvt for input common mode down to 0 V
xm2 x2 INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ area for offset

* Mirror load
xm3 x1 x1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=49.74 ps=49.74 nf=3 $ low Vgs leaves the pair headroom
xm4 x2 x1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=49.74 ps=49.74 nf=3 $ three units of 25 nA

* Second stage
xm5 OUT x2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=112 l=2 ad=32.48 as=32.48 pd=240.24 ps=240.24 nf=28 $ 28 fingers at the load's current per W/L
xm6 OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=4 ad=8.12 as=8.12 pd=64.12 ps=64.12 nf=14 $ fourteen units, 700 nA

* Miller compensation
* Rz is well above 1/gm of the second stage on purpose: the zero it makes lands near the loop
* crossover and adds phase lead where the load is heaviest (reset at code 511, 6.5 pF).
xcc x2 cz sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 1.9 pF, GBW about 135 kHz at tt
xrz cz OUT VSS sky130_fd_pr__res_high_po w=0.35 l=400 $ 400 kOhm, zero near the crossover

* Power-down
xpd1 PB PD_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ turns every PMOS source off
xpd2 OUT PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ output low
.ends ota
