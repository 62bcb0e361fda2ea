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

* Summing node around each entry, current over periods 80.25 to 90.25
* The current window starts and ends a quarter period after a rising edge, because i(vdd)
* alternates by about 200 nA between time points just after each edge and AVG does not
* interpolate at its ends.
.control
save i(vdd) v(out) v(ready) v(xdut.sum) v(xdut.otaout) v(xdut.vcm) v(xdut.hold)
save v(pd) v(rst_n) v(xdut.smp_en) v(xdut.rst_en) v(xdut.vcmz_en) v(xdut.hold_en) v(xdut.pdq)
tran $&tran_step 3.846m
let period = 30.5176e-6
let t1 = 33 * period
let t2 = 37 * period
let t3 = 68 * period
let t4 = 90 * period
let t5 = 80.25 * period
let t9 = 90.25 * period
let t6 = 123 * period
let t7 = 126 * period
let t8 = 123.69 * period
meas tran sum_p15 min v(xdut.sum) from=$&t1 to=$&t2
meas tran sum_p17 min v(xdut.sum) from=$&t3 to=$&t4
meas tran sum_rst min v(xdut.sum) from=$&t6 to=$&t7
meas tran hold_rst find v(xdut.hold) at=$&t8
meas tran sum_end find v(xdut.sum) at=$&t4
meas tran idd avg i(vdd) from=$&t5 to=$&t9
meas tran out_max max v(out) from=$&t5 to=$&t4
meas tran ready_max max v(ready) from=$&t5 to=$&t4
let sum_min = sum_p15
if sum_p17 < sum_min
  let sum_min = sum_p17
end
if sum_rst < sum_min
  let sum_min = sum_rst
end
let idd_na = abs(idd) * 1e9
echo "sum_min_p15_v = $&sum_p15"
echo "sum_min_p17_v = $&sum_p17"
echo "sum_min_rst_v = $&sum_rst"
echo "hold_before_rst_v = $&hold_rst"
echo "sum_min_v = $&sum_min"
echo "sum_pd_v = $&sum_end"
echo "idd_na = $&idd_na"
echo "out_pd_v = $&out_max"
echo "ready_pd_v = $&ready_max"
* Sequencer enables and SUM, to check where each entry lands
set wr_vecnames
wrdata powerdown.dat v(pd) v(rst_n) v(xdut.smp_en) v(xdut.rst_en) v(xdut.vcmz_en) v(xdut.hold_en) v(xdut.pdq) v(xdut.sum)
.endc
.end
