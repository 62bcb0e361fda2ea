* Coeta integrator OTA

.subckt ota VDD VSS PD PD_N INP INN OUT NBIAS

* PMOS bias from NBIAS
xmb1 pbs NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ half of the biasgen diode, 50 nA
xmb2 PB PD_N pbs VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ opens the bias leg in power-down
xmb3 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ one PMOS unit, 50 nA

* Tail
* The tail sets the slew rate that the Ci reset needs at code 511, where 511 unused units
* couple SUM back into REF and the trim latch can kick SUM below VSS just before the reset.
xmt tail PB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=27.48 ps=27.48 nf=6 $ six units, 300 nA, slew 0.16 V/us into Cc

* Input pair
* The pair's bodies sit at VDD, not at the tail, so that body effect lifts the tail about 0.2 V and
* keeps the pair saturated with both inputs at 0 V.
xm1 x1 INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ lvt for input common mode down to 0 V
xm2 x2 INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ area for offset

* Mirror load
xm3 x1 x1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=49.74 ps=49.74 nf=3 $ low Vgs leaves the pair headroom
xm4 x2 x1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=49.74 ps=49.74 nf=3 $ three units of 50 nA

* Second stage
xm5 OUT x2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=44 l=2 ad=12.76 as=12.76 pd=94.38 ps=94.38 nf=11 $ 11 fingers at the load's current per W/L
xm6 OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=22 l=4 ad=6.38 as=6.38 pd=50.38 ps=50.38 nf=11 $ eleven units, 550 nA

* Miller compensation
* Rz is well above 1/gm of the second stage on purpose: the zero it makes lands near the loop
* crossover and adds phase lead where the load is heaviest (reset and hold at code 511).
xcc x2 cz sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 1.9 pF, loop crossover 130 kHz to 470 kHz
xrz cz OUT VSS sky130_fd_pr__res_high_po w=0.35 l=400 $ 400 kOhm, zero near the crossover

* Power-down
xpd1 PB PD_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ turns every PMOS source off
xpd2 OUT PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ output low
.ends ota
