Coeta trim codes 0, 511, 256 and 255, each moved in with READY high, and the summing node at both ends of the range

* benches/wake.py runs this deck beside the wake-up deck, in the wake bench's worker

* Code 0 from the start, then 511, 256 and 255, each moved in the middle of a conversion
.param period=30.5176u
.param code_first=0 code_next=511 t_code={81.3*period}
.include macro.inc
.include macro_settings.inc

vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 3n 3n {period/2-3n} {period})
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 {1.2*period} 0 {1.2*period+3n} {vdd})
rrst rst_src rst_n 1k

* Wake at 3.3 periods
vpd pd_src 0 pwl(0 {vdd} {3.3*period} {vdd} {3.3*period+3n} 0)
rpd pd_src pd 1k

* Periods: conversions start at 19, 37, 55, 73, 91, 109, 127, 145 and 163, and each result
* is held from 0.5 before the next start. TRIM moves to 511 at 81.3, to 256 at 117.3 and to
* 255 at 153.3, so the conversions from 91 and 109 run at 511, from 127 and 145 at 256 and
* from 163 at 255. The quiet window of the code change, 36 periods before 81.3 to 108.5,
* starts after READY. Codes 511 and 256 are read from their second conversion, because the
* first after a move of 157 mV stood 0.13% short at slow_cold, which would move the carry
* step by more than a third of a step.
.control
set num_threads=1
save v(out) v(ready) v(xdut.sum)
save v(vdd) v(clk) v(xdut.lat) v(xdut.hold) v(xdut.vz) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5) v(xdut.b6) v(xdut.b7) v(xdut.b8) v(xdut.tq0) v(xdut.tq1) v(xdut.tq2) v(xdut.tq3) v(xdut.tq4) v(xdut.tq5) v(xdut.tq6) v(xdut.tq7) v(xdut.tq8)

* Bits 0 to 7 go 0, 1, 0, 1 and bit 8 goes 0, 1, 1, 0
let t1 = 81.3 * 30.5176e-6
let t1e = t1 + 3e-9
let t2 = 117.3 * 30.5176e-6
let t2e = t2 + 3e-9
let t3 = 153.3 * 30.5176e-6
let t3e = t3 + 3e-9
alter @vt0n[pwl] = [ 0 0 $&t1 0 $&t1e 1 $&t2 1 $&t2e 0 $&t3 0 $&t3e 1 ]
alter @vt1n[pwl] = [ 0 0 $&t1 0 $&t1e 1 $&t2 1 $&t2e 0 $&t3 0 $&t3e 1 ]
alter @vt2n[pwl] = [ 0 0 $&t1 0 $&t1e 1 $&t2 1 $&t2e 0 $&t3 0 $&t3e 1 ]
alter @vt3n[pwl] = [ 0 0 $&t1 0 $&t1e 1 $&t2 1 $&t2e 0 $&t3 0 $&t3e 1 ]
alter @vt4n[pwl] = [ 0 0 $&t1 0 $&t1e 1 $&t2 1 $&t2e 0 $&t3 0 $&t3e 1 ]
alter @vt5n[pwl] = [ 0 0 $&t1 0 $&t1e 1 $&t2 1 $&t2e 0 $&t3 0 $&t3e 1 ]
alter @vt6n[pwl] = [ 0 0 $&t1 0 $&t1e 1 $&t2 1 $&t2e 0 $&t3 0 $&t3e 1 ]
alter @vt7n[pwl] = [ 0 0 $&t1 0 $&t1e 1 $&t2 1 $&t2e 0 $&t3 0 $&t3e 1 ]
alter @vt8n[pwl] = [ 0 0 $&t1 0 $&t1e 1 $&t3 1 $&t3e 0 ]
tran $&tran_step 5.5542m
wrdata codes.dat v(out) v(ready) v(xdut.sum) v(vdd)
wrdata latch.dat v(vdd) v(clk) v(xdut.lat) v(xdut.hold) v(xdut.vz) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5) v(xdut.b6) v(xdut.b7) v(xdut.b8) v(xdut.tq0) v(xdut.tq1) v(xdut.tq2) v(xdut.tq3) v(xdut.tq4) v(xdut.tq5) v(xdut.tq6) v(xdut.tq7) v(xdut.tq8)
.endc
.end
