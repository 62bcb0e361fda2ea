Coeta wake-up from power-down at mid trim code

* Mid trim code throughout
.param code_first=256 code_next=256 t_code=1
.include macro.inc
.include macro_settings.inc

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

* Injector replica for the start-up sensor margin
* A copy of xs4 with its gate ramped slowly over the run, so the run carries a DC sweep
* of the injector at the corner. Its drain sits near PGATE.
vrepg rep_g 0 pwl(0 0 2.22m 0.8)
vrepd rep_d 0 {vdd-0.75}
xrep rep_d rep_g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* Wake-up and three conversions, 73.2 periods
.control
set num_threads=1
save v(out) v(ready) v(clk) v(pd) i(vdd) v(xdut.sum) v(xdut.xref.y) v(xdut.vcore) i(vrepd) v(rep_g)
* Latched code and VZ at each conversion
save v(vdd) v(clk) v(xdut.lat) v(xdut.hold) v(xdut.vz) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5) v(xdut.b6) v(xdut.b7) v(xdut.b8) v(xdut.tq0) v(xdut.tq1) v(xdut.tq2) v(xdut.tq3) v(xdut.tq4) v(xdut.tq5) v(xdut.tq6) v(xdut.tq7) v(xdut.tq8)
tran $&tran_step 2.2339m
let inj = -i(vrepd)
wrdata wake.dat v(out) v(ready) v(clk) v(pd) i(vdd) v(xdut.sum) v(xdut.xref.y) v(xdut.vcore) inj v(rep_g)
wrdata latch.dat v(vdd) v(clk) v(xdut.lat) v(xdut.hold) v(xdut.vz) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5) v(xdut.b6) v(xdut.b7) v(xdut.b8) v(xdut.tq0) v(xdut.tq1) v(xdut.tq2) v(xdut.tq3) v(xdut.tq4) v(xdut.tq5) v(xdut.tq6) v(xdut.tq7) v(xdut.tq8)
.endc
.end
