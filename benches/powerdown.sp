Coeta power-down entry and power-down current with the clock running

* Mid trim code throughout
.param code_first=256 code_next=256 t_code=1
.include macro.inc
.include macro_settings.inc

* Supply and clock
.param period=30.5176u
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 3n 3n {period/2-3n} {period})
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 {1.2*period} 0 {1.2*period+3n} {vdd} {123.7*period} {vdd} {123.7*period+3n} 0)
rrst rst_src rst_n 1k

* Two entries by PD, each taken at the rising edge that starts the named period
* Wake at 3.3 periods (cycle 0 at edge 4, first conversion from edge 19). PD rises at 33.3
* and is taken at edge 34, period 15 of that conversion, with 15 samples on Ci. It falls at
* 36.3, so the second wake-up has cycle 0 at edge 37 and its first conversion's period 17 at
* edge 69, which takes PD from 68.3 with REF at VSS and Ci charged to OUT.
* A third entry by RST_N
* PD falls at 90.3, after the current window, so the third wake-up has its first
* period 17 at edge 123. RST_N falls at 123.7, inside the hold, and powers the macro down
* at once, without the clearing period that empties Ci at an entry by PD.
vpd pd_src 0 pwl(0 {vdd} {3.3*period} {vdd} {3.3*period+3n} 0
+ {33.3*period} 0 {33.3*period+3n} {vdd} {36.3*period} {vdd} {36.3*period+3n} 0
+ {68.3*period} 0 {68.3*period+3n} {vdd} {90.3*period} {vdd} {90.3*period+3n} 0)
rpd pd_src pd 1k

* Summing node around each entry, current over periods 80.25 to 90.25 (measure.powerdown)
* The current window starts and ends a quarter period after a rising edge, because i(vdd)
* alternates by about 200 nA between time points just after each edge.
.control
set num_threads=1
save i(vdd) v(out) v(ready) v(xdut.sum) v(pd) v(rst_n) v(xdut.smp_en) v(xdut.vcmz_en) v(xdut.hold_en) v(xdut.pdq)
save v(vdd) v(clk) v(xdut.lat) v(xdut.hold) v(xdut.vz) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5) v(xdut.b6) v(xdut.b7) v(xdut.b8) v(xdut.tq0) v(xdut.tq1) v(xdut.tq2) v(xdut.tq3) v(xdut.tq4) v(xdut.tq5) v(xdut.tq6) v(xdut.tq7) v(xdut.tq8)
tran $&tran_step 3.846m
wrdata powerdown.dat i(vdd) v(out) v(ready) v(xdut.sum) v(pd) v(rst_n) v(xdut.smp_en) v(xdut.vcmz_en) v(xdut.hold_en) v(xdut.pdq)
wrdata latch.dat v(vdd) v(clk) v(xdut.lat) v(xdut.hold) v(xdut.vz) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5) v(xdut.b6) v(xdut.b7) v(xdut.b8) v(xdut.tq0) v(xdut.tq1) v(xdut.tq2) v(xdut.tq3) v(xdut.tq4) v(xdut.tq5) v(xdut.tq6) v(xdut.tq7) v(xdut.tq8)
.endc
.end
