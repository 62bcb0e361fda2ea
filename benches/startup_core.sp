Coeta core alone on a slow supply ramp and a supply dip, SU and PD low
* benches/startup.py runs this deck beside benches/startup.sp

.option klu
.include macro_settings.inc
.param period=30.5176u
.param ramp=50u

* The level-sensing start-up acts alone here: a 1.5 ms ramp from 2 periods, then a dip
* to 0 V from 56 to 57 with a 50 us ramp back. Rotation frozen in state 0, as the tc bench.
.param slow=1.5m
vddc vddc 0 pwl(0 {vdd} {1*period} {vdd} {1*period+5u} 0 {2*period} 0 {2*period+slow} {vdd}
+ {56*period} {vdd} {56*period+5u} 0 {57*period} 0 {57*period+ramp} {vdd})
rcpd cpd 0 1k
bcpdn cpdn_src 0 v=v(vddc)
rcpdn cpdn_src cpdn 1k
rcsu csu 0 1k
bcoff coff_src 0 v=v(vddc)
rcoff coff_src coff 1k
rcon con 0 1k
xcore vddc 0 cpd cpdn csu
+ con coff coff coff coff coff coff coff coff coff coff coff coff coff coff coff
+ coff con con con con con con con con con con coff coff coff coff coff
+ coff coff coff coff coff coff coff coff coff coff coff con con con con con
+ cvcore cpgate refgen
xcbias vddc 0 cpd cpdn cpgate cnbias cvcm biasgen
xccs cvcore 0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
ccw_pgate cpgate 0 100f
ccw_vcore cvcore 0 200f

* 72 periods, as the macro deck
.control
set num_threads=1
save v(vddc) v(cvcore) v(xcore.y)
tran $&tran_step 2.1973m
wrdata core.dat v(vddc) v(cvcore) v(xcore.y)
.endc
.end
