* Coeta phase generator

* Every device is L >= 1 um so that the block leaks picoamps in power-down.
* Narrow devices (W = 0.42) stay at L <= 7.9 um, because the kit's narrow long bin
* (W < 0.55, L >= 8) has a negative pclm at ss and stops the simulator.

* Inverter
.subckt pg_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
.ends

* Reader of a slow node
* L = 4 on both devices keeps the crowbar current small while the input ramps.
.subckt pg_reader a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
.ends

* Two-input NAND
.subckt pg_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xna y a m vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xnb m b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
.ends

* Three-input NAND
.subckt pg_nand3 a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xna y a m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
.ends

* Two-input NOR
* The series PMOS are twice the minimum width, so the stack pulls up like one minimum
* PMOS; it drives only its own latch's gates.
.subckt pg_nor2 a b y vdd vss
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xpb y b m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
.ends

* Clocked inverter, output y = not a while en is high and en_n low
* Minimum size, since it drives only the gates of its own latch. The clock pair sits next
* to the output, so a closed gate leaves y with no charge sharing from the data devices.
.subckt pg_cinv a en en_n y vdd vss
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpc y en_n m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xnc y en k vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xna k a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
.ends

* Slow-rise inverter
* The output falls at once and rises through a stack of four long PMOS held on by VSS,
* charging the MIM load. The switch sits at the output end of the stack so that the
* stack stays at VDD between edges and costs no charge of its own.
.subckt pg_ramp a y vdd vss
xs1 k1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xs2 k2 vss k1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xs3 k3 vss k2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xs4 k4 vss k3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xsw y a k4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpd y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* delay load, about 190 fF
xc y vss sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
.ends

.subckt phasegen VDD VSS CLK PD SMP_EN RST_EN VCMZ_EN HOLD_EN PRE_EN
+ P1R P1R_N P1L P1L_N P2A P2A_N P2B P2B_N RST RST_N VZ VZ_N HOLD HOLD_N
+ PRE PRE_N CLR CLR_N LAT LAT_N PDD PDD_N

* Clear and clock gate
xclrn PD CLR_N VDD VSS pg_inv
xclr CLR_N CLR VDD VSS pg_inv
xgate CLK CLR_N clkg_n VDD VSS pg_nand2
xclkg clkg_n clkg VDD VSS pg_inv

* First delay, both edges
* ramp1 rises after CLK falls, ramp2 rises after CLK rises; ramp2 is read directly
* by its own ramp stage, whose starved pull-up limits the crowbar current.
xr1 clkg ramp1 VDD VSS pg_ramp
xr2 ramp1 ramp2 VDD VSS pg_ramp
xrd1 ramp2 ckd1_n VDD VSS pg_reader
xck1 ckd1_n ckd1 VDD VSS pg_inv

* Second delay, from the first
xr3 ckd1 ramp3 VDD VSS pg_ramp
xr4 ramp3 ramp4 VDD VSS pg_ramp
xrd2 ramp4 ckd2_n VDD VSS pg_reader
xck2 ckd2_n ckd2 VDD VSS pg_inv

* Third delay, rising edge only
* It runs only in period 0, because RST_EN gates its input.
xg3 ckd2 RST_EN g3_n VDD VSS pg_nand2
xr5 g3_n ramp5 VDD VSS pg_ramp
xrd3 ramp5 ckd3_n VDD VSS pg_reader
xck3 ckd3_n ckd3 VDD VSS pg_inv

* Fourth delay, from the third
* The trim latch opens on it, one delay after the Ci reset has closed.
xr6 ckd3_n ramp6 VDD VSS pg_ramp
xrd4 ramp6 ckd4_n VDD VSS pg_reader
xck4 ckd4_n ckd4 VDD VSS pg_inv

* Sampling phases
xp1r clkg ckd1 P1R_N VDD VSS pg_nand2
xp1rb P1R_N P1R VDD VSS pg_inv
xp1l ckd1 ckd2 P1L_N VDD VSS pg_nand2
xp1lb P1L_N P1L VDD VSS pg_inv
xp2a SMP_EN clkg_n ckd1_n P2A_N VDD VSS pg_nand3
xp2ab P2A_N P2A VDD VSS pg_inv
xp2b SMP_EN clkg_n ckd2_n P2B_N VDD VSS pg_nand3
xp2bb P2B_N P2B VDD VSS pg_inv

* Hold, reset and trim latch
* The reset also closes whenever PD is high, so Ci is emptied at any entry, RST_N's
* included, and the summing node sits with OTAOUT at VSS through power-down.
xhold HOLD_EN clkg_n ckd1_n HOLD_N VDD VSS pg_nand3
xholdb HOLD_N HOLD VDD VSS pg_inv
xrst RST_EN clkg ckd3 rst_a_n VDD VSS pg_nand3
xrstc rst_a_n CLR_N rst_b VDD VSS pg_nand2
xrstn rst_b RST_N VDD VSS pg_inv
xrstb RST_N RST VDD VSS pg_inv
* A new code reaches the CDAC only once Ci is shorted, so the CDAC bottom plates swap
* between OTAOUT and REF while both head for VCM. Opened before the reset, the swap moved
* up to 511 units from the held OTAOUT to REF with Ci charged.
xlat RST_EN clkg ckd4 LAT_N VDD VSS pg_nand3
xlatb LAT_N LAT VDD VSS pg_inv

* Precharge
xpren PRE_EN PRE_N VDD VSS pg_inv
xpre PRE_N PRE VDD VSS pg_inv

* REF step latch
* A D latch of clocked inverters, transparent while P1R is high, so VZ takes VCMZ_EN one
* delay after the clock edge and falls before LAT opens. P1R_N leads P1R by one inverter:
* while both are low only the PMOS halves of the input and the feedback conduct, while
* both are high only the NMOS halves, so neither edge has a fight. The NOR clears the
* latch while CLR is high. VZ and VZ_N are buffered from the storage nodes.
xvzi VCMZ_EN P1R P1R_N vz_s_n VDD VSS pg_cinv
xvzs vz_s_n CLR vz_s VDD VSS pg_nor2
xvzf vz_s P1R_N P1R vz_s_n VDD VSS pg_cinv
xvzb vz_s VZ_N VDD VSS pg_inv
xvz VZ_N VZ VDD VSS pg_inv

* Delayed power-down for the OTA and biasgen
* PDD rises two ramp delays after PD and falls with it. The OTA's pull-down empties
* OTAOUT in about 15 ns, while the reset needs about 0.4 us to empty Ci, so cutting the
* OTA together with the reset would leave Ci's charge on the summing node below VSS.
* One ramp delay gave only 278 ns at fast_hot.
xpdr1 CLR_N pdd_r1 VDD VSS pg_ramp
xpdrd1 pdd_r1 pdd_m VDD VSS pg_reader
xpdr2 pdd_m pdd_r2 VDD VSS pg_ramp
xpdrd2 pdd_r2 PDD_N VDD VSS pg_reader
xpdd PDD_N PDD VDD VSS pg_inv

.ends phasegen
