Coeta core start-up from a supply ramp, a supply dip and power-down release

* Mid trim code throughout
.param code_first=256 code_next=256 t_code=1
.include macro.inc

* Supply ramp at 5 periods, dip to 0 V at 16 periods
.param period=30.5176u
.param ramp=50u
vdd vdd 0 pwl(0 0 {5*period} 0 {5*period+ramp} {vdd}
+ {16*period} {vdd} {16*period+5u} 0 {17*period} 0 {17*period+ramp} {vdd})
vclk clk_src 0 pulse(0 1.8 0 3n 3n {period/2-3n} {period})
rclk clk_src clk 1k

* The sequencer runs from the start, so the SU pulse is over before the supply ramps
vrst rst_src 0 pwl(0 0 {0.2*period} 0 {0.2*period+3n} 1.8)
rrst rst_src rst_n 1k

* Power-down from 30 to 34.3 periods
vpd pd_src 0 pwl(0 0 {30*period} 0 {30*period+3n} 1.8 {34.3*period} 1.8 {34.3*period+3n} 0)
rpd pd_src pd 1k

.control
save v(xdut.vcore) v(clk) v(vdd) v(pd)
tran 20n 1.526m
wrdata startup.dat v(xdut.vcore) v(clk) v(vdd) v(pd)
.endc
.end
