Coeta line regulation, supply stepped from 1.62 V to 1.98 V

* Mid trim code throughout
.param code_first=256 code_next=256 t_code=1
.include macro.inc

* Supply at 1.62 V, ramped to 1.98 V over 100 us after the second result
.param period=30.5176u
.param tstep={55*period}
vdd vdd 0 pwl(0 1.62 {tstep} 1.62 {tstep+100u} 1.98)
vclk clk_src 0 pulse(0 1.8 0 3n 3n {period/2-3n} {period})
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 {1.2*period} 0 {1.2*period+3n} 1.8)
rrst rst_src rst_n 1k
vpd pd_src 0 pwl(0 1.8 {3.3*period} 1.8 {3.3*period+3n} 0)
rpd pd_src pd 1k

* Results at 1.62 V in periods 53 and 54, at 1.98 V after two more conversions
.control
save v(out) v(vdd)
tran 20n 3.05m
meas tran vout_low avg v(out) from=1.6175m to=1.6785m
meas tran vout_high avg v(out) from=2.96m to=3.04m
let reg = abs(vout_high - vout_low) / 0.36 * 1000
echo "reg_mv_per_v = $&reg"
echo "vout_low_v = $&vout_low"
echo "vout_high_v = $&vout_high"
.endc
.end
