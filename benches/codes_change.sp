Coeta trim code change with READY high, and the summing node at both ends of the code range

* Code 0 from the start, 511 from the fifth conversion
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

* Periods: conversions start at 19, 37, 55, 73 and 91, and each result is held from 0.5
* before the next start. TRIM moves at 81.3, in the middle of the fourth conversion, and
* the first result at code 511 is held from 108.5. The quiet window 36 periods earlier
* (45.3 to 72.5) starts after READY.
.control
save v(out) v(ready) v(xdut.sum)
tran $&tran_step 3.33557m

* Summing node in the first conversion after wake-up at code 0, and in the first at 511
* The latter ends with the largest upward step of OUT that a hold can make.
meas tran sum_min_0_v min v(xdut.sum) from=0.5798m to=1.1353m
meas tran sum_min_511_v min v(xdut.sum) from=2.7771m to=3.33557m
wrdata codes_change.dat v(out) v(ready)
echo "wrote codes_change.dat"
.endc
.end
