Coeta core start-up from a supply ramp, power-down release and a supply dip

* Mid trim code throughout
.param code_first=256 code_next=256 t_code=1
.include macro.inc
.include macro_settings.inc

* Macro supply events, in periods
* RST_N is held low from before each supply event until VDD is back in range, as the
* conditions of use require: a 50 us ramp from 3 periods with RST_N released at 5.3, PD
* from 31.3 to 35.3 (taken in the first conversion, whose samples give the kick residue),
* and a dip to 0 V from 51 to 52 with a 50 us ramp back and RST_N from 50.3 to 54.3.
.param period=30.5176u
.param ramp=50u
vdd vdd 0 pwl(0 {vdd} {1*period} {vdd} {1*period+5u} 0 {3*period} 0 {3*period+ramp} {vdd}
+ {51*period} {vdd} {51*period+5u} 0 {52*period} 0 {52*period+ramp} {vdd})

* CLK, RST_N and PD follow the supply
vclk clk_n 0 pulse(0 1 0 3n 3n {period/2-3n} {period})
bclk clk_src 0 v=v(vdd)*v(clk_n)
rclk clk_src clk 1k
vrst rst_n_n 0 pwl(0 0 {5.3*period} 0 {5.3*period+3n} 1 {50.3*period} 1 {50.3*period+3n} 0
+ {54.3*period} 0 {54.3*period+3n} 1)
brst rst_src 0 v=v(vdd)*v(rst_n_n)
rrst rst_src rst_n 1k
vpd pd_n 0 pwl(0 0 {31.3*period} 0 {31.3*period+3n} 1 {35.3*period} 1 {35.3*period+3n} 0)
bpd pd_src 0 v=v(vdd)*v(pd_n)
rpd pd_src pd 1k

* 72 periods
.control
set num_threads=1
save v(xdut.vcore) v(clk) v(vdd) v(pd) v(rst_n) v(xdut.xref.y) v(xdut.pdi)
save v(xdut.lat) v(xdut.hold) v(xdut.vz) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5) v(xdut.b6) v(xdut.b7) v(xdut.b8) v(xdut.tq0) v(xdut.tq1) v(xdut.tq2) v(xdut.tq3) v(xdut.tq4) v(xdut.tq5) v(xdut.tq6) v(xdut.tq7) v(xdut.tq8)
tran $&tran_step 2.1973m
wrdata startup.dat v(xdut.vcore) v(clk) v(vdd) v(pd) v(rst_n) v(xdut.xref.y) v(xdut.pdi)
wrdata latch.dat v(vdd) v(clk) v(xdut.lat) v(xdut.hold) v(xdut.vz) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5) v(xdut.b6) v(xdut.b7) v(xdut.b8) v(xdut.tq0) v(xdut.tq1) v(xdut.tq2) v(xdut.tq3) v(xdut.tq4) v(xdut.tq5) v(xdut.tq6) v(xdut.tq7) v(xdut.tq8)
.endc
.end
