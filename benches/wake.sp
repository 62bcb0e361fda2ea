Coeta wake-up from power-down at mid trim code

* Mid trim code throughout
.param code_first=256 code_next=256 t_code=1
.include macro.inc

* Supply and clock
.param period=30.5176u
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 3n 3n {period/2-3n} {period})
rclk clk_src clk 1k

* Reset released after one period, PD released between edges at 3.3 periods
vrst rst_src 0 pwl(0 0 {1.2*period} 0 {1.2*period+3n} {vdd})
rrst rst_src rst_n 1k
vpd pd_src 0 pwl(0 {vdd} {3.3*period} {vdd} {3.3*period+3n} 0)
rpd pd_src pd 1k

* Wake-up and four conversions, 88 periods
.control
save v(out) v(ready) v(clk) v(pd) i(vdd) v(xdut.sum)
tran 20n 2.686m
wrdata wake.dat v(out) v(ready) v(clk) v(pd) i(vdd) v(xdut.sum)
.endc
.end
