Coeta trim range ends, a code change with READY high, and the summing node at both ends

* Code 0 from the start, 511 from the middle of the second conversion
.param period=30.5176u
.param code_first=0 code_next=511 t_code={44.3*period}
.include macro.inc

vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 3n 3n {period/2-3n} {period})
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 {1.2*period} 0 {1.2*period+3n} {vdd})
rrst rst_src rst_n 1k

* Wake at 3.3 periods, power-down from 71.3 to 74.3, wake again at code 511
vpd pd_src 0 pwl(0 {vdd} {3.3*period} {vdd} {3.3*period+3n} 0
+ {71.3*period} 0 {71.3*period+3n} {vdd} {74.3*period} {vdd} {74.3*period+3n} 0)
rpd pd_src pd 1k

* Periods: first hold at 35.5, code 511 from the conversion at 53, its result at 69.5,
* second wake's first hold at 106.5
.control
save v(out) v(xdut.sum) v(ready)
tran 20n 3.296m
meas tran sum_min_0_v min v(xdut.sum) from=0.9155m to=1.2207m
meas tran sum_min_511_v min v(xdut.sum) from=3.0518m to=3.296m
meas tran glitch pp v(out) from=1.1047m to=2.1179m
meas tran out0_v avg v(out) from=1.8311m to=2.1057m
meas tran out511_v avg v(out) from=2.1362m to=2.1668m
meas tran ready_hold min v(ready) from=1.1047m to=2.1668m
let glitch_mv = glitch * 1000
let range_mv = (out511_v - out0_v) * 1000
echo "glitch_mv = $&glitch_mv"
echo "range_mv = $&range_mv"
.endc
.end
