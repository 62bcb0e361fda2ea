Coeta hold node alone, drift of OUT between holds

* The integrator's own hold, clear and precharge switches, Ch and the 1 pF gate load,
* with an OTA output stand-in through 20 kOhm and VCORE kicked each period as the Cs
* sample pulls it. Three conversions of 18 periods; the hold closes in the low half of
* period 17 and OUT then floats for 17 periods.
.include ../analog/integrator.sp

.param period=30.5176u
vdd VDD 0 {vdd}
vss VSS 0 0
vcore VCORE 0 pulse(0.76 0.17 0 1n 5u 1n {period})

* OTA output: VCM in period 0, a ramp over the samples, OUT's level in periods 16 and 17
votaout ota_src 0 pwl(0 0.6 0.2u 0.6 0.4u 0.32 {1*period} 0.32 {16*period} 0.92 {16*period+1u} 0.6 {18*period} 0.6
+ {18*period+0.2u} 0.6 {18*period+0.4u} 0.32 {19*period} 0.32 {34*period} 0.92 {34*period+1u} 0.6 {36*period} 0.6
+ {36*period+0.2u} 0.6 {36*period+0.4u} 0.32 {37*period} 0.32 {52*period} 0.92 {52*period+1u} 0.6 {54*period} 0.6)
rota ota_src OTAOUT 20k

* Hold at the start, to set OUT, and in the low half of periods 17, 35 and 53
vhold HOLD 0 pwl(0 {vdd} 0.1u {vdd} 0.12u 0 {17.5*period} 0 {17.5*period+3n} {vdd} {18*period} {vdd} {18*period+3n} 0
+ {35.5*period} 0 {35.5*period+3n} {vdd} {36*period} {vdd} {36*period+3n} 0
+ {53.5*period} 0 {53.5*period+3n} {vdd} {54*period} {vdd} {54*period+3n} 0)
vholdn HOLD_N 0 pwl(0 0 0.1u 0 0.12u {vdd} {17.5*period} {vdd} {17.5*period+3n} 0 {18*period} 0 {18*period+3n} {vdd}
+ {35.5*period} {vdd} {35.5*period+3n} 0 {36*period} 0 {36*period+3n} {vdd}
+ {53.5*period} {vdd} {53.5*period+3n} 0 {54*period} 0 {54*period+3n} {vdd})
vpre PRE 0 0
vpren PRE_N 0 {vdd}
vclr CLR 0 0

* Hold node
xshold OTAOUT OUT HOLD HOLD_N VDD VSS integ_tgate
xsclr OUT VSS CLR VSS integ_clr
xrpre0 VCORE pre1 VSS integ_r8
xrpre1 pre1 pre2 VSS integ_r8
xrpre2 pre2 pre3 VSS integ_r8
xrpre3 pre3 pre4 VSS integ_r8
xrpre4 pre4 pre5 VSS integ_r8
xrpre5 pre5 pre6 VSS integ_r8
xrpre6 pre6 pre7 VSS integ_r8
xrpre7 pre7 pre8 VSS integ_r8
xspre pre8 OUT PRE PRE_N VDD VSS integ_tgate
xch OUT VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cw_out OUT VSS 100f
xload VDD OUT VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Drift over periods 1 to 16 of the second and third conversions
* The run is made three times: the decks' settings, reltol=1e-4 at 20 ns, and gmin
* lowered from 1e-12 S to 1e-15 S. ngspice puts gmin across every junction, so the five
* junctions on OUT carry gmin*(VDD - OUT) into it from the two PMOS and gmin*OUT out of
* it through the three NMOS; the last run shows what is left without that.
.control
set num_threads=1
save v(OUT) v(VDD)
let period = 30.5176e-6
let a1 = 18*period + 1u
let b1 = 34*period
let a2 = 36*period + 1u
let b2 = 52*period
let cout = 0

echo "droop: reltol=1e-3, 0.1 us"
option reltol=1e-3
tran 0.1u 1.65m
meas tran o1a find v(OUT) at=$&a1
meas tran o1b find v(OUT) at=$&b1
meas tran o2a find v(OUT) at=$&a2
meas tran o2b find v(OUT) at=$&b2
let drift = (o2b - o2a) / 16 * 1e6
let drift_first = (o1b - o1a) / 16 * 1e6
echo "drift_uv_per_period = $&drift"
echo "drift_first_uv_per_period = $&drift_first"

* Charge check: the junctions' gmin current into OUT against the current that the drift
* takes from Cout, about 3.2 pF (Ch, the gate load and the wire)
meas tran vdd_level find v(VDD) at=1u
let vout = o2a
let i_gmin = 1e-12 * (2 * (vdd_level - vout) - 3 * vout) * 1e12
let i_drift = drift * 1e-6 / period * 3.2e-12 * 1e12
echo "i_gmin_pa = $&i_gmin"
echo "i_drift_pa = $&i_drift"

echo "droop: reltol=1e-4, 20 ns"
option reltol=1e-4
tran 20n 1.65m
meas tran r1a find v(OUT) at=$&a2
meas tran r1b find v(OUT) at=$&b2
let drift_ref = (r1b - r1a) / 16 * 1e6
echo "drift_ref_uv_per_period = $&drift_ref"

echo "droop: gmin=1e-15"
option reltol=1e-3 gmin=1e-15
tran 0.1u 1.65m
meas tran g1a find v(OUT) at=$&a2
meas tran g1b find v(OUT) at=$&b2
let drift_leak = (g1b - g1a) / 16 * 1e6
echo "drift_leak_uv_per_period = $&drift_leak"
.endc
.end
