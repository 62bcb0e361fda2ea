Coeta line regulation, supply stepped from 1.62 V to 1.98 V

* Mid trim code throughout
.param code_first=256 code_next=256 t_code=1
.include macro.inc
.include macro_settings.inc

* Supply at 1.62 V, ramped to 1.98 V over 100 us from 40.5 periods
.param period=30.5176u
.param tstep={40.5*period}
vdd vdd 0 pwl(0 1.62 {tstep} 1.62 {tstep+100u} 1.98)

* Pins follow the supply
vclk clk_n 0 pulse(0 1 0 3n 3n {period/2-3n} {period})
bclk clk_src 0 v=v(vdd)*v(clk_n)
rclk clk_src clk 1k
vrst rst_n_n 0 pwl(0 0 {1.2*period} 0 {1.2*period+3n} 1)
brst rst_src 0 v=v(vdd)*v(rst_n_n)
rrst rst_src rst_n 1k
vpd pd_n 0 pwl(0 1 {3.3*period} 1 {3.3*period+3n} 0)
bpd pd_src 0 v=v(vdd)*v(pd_n)
rpd pd_src pd 1k

* Results after the holds that end at edges 37 (1.62 V) and 73 (1.98 V, after a whole
* conversion at 1.98 V), each averaged over the three periods that follow; measure.line
* checks that the holds, READY and the code landed as planned.
* The first result after wake-up serves as the 1.62 V one: the wake bench puts it within
* 0.02% of the settled output at every corner, which is 0.3 mV/V here.
.control
set num_threads=1
save v(out) v(ready) v(vdd)
save v(clk) v(xdut.lat) v(xdut.hold) v(xdut.vz) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5) v(xdut.b6) v(xdut.b7) v(xdut.b8) v(xdut.tq0) v(xdut.tq1) v(xdut.tq2) v(xdut.tq3) v(xdut.tq4) v(xdut.tq5) v(xdut.tq6) v(xdut.tq7) v(xdut.tq8)
tran $&tran_step 2.326m
wrdata line.dat v(out) v(ready) v(vdd)
wrdata latch.dat v(vdd) v(clk) v(xdut.lat) v(xdut.hold) v(xdut.vz) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5) v(xdut.b6) v(xdut.b7) v(xdut.b8) v(xdut.tq0) v(xdut.tq1) v(xdut.tq2) v(xdut.tq3) v(xdut.tq4) v(xdut.tq5) v(xdut.tq6) v(xdut.tq7) v(xdut.tq8)
.endc
.end
