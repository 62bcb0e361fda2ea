Coeta line regulation, supply stepped from 1.62 V to 1.98 V

* Mid trim code throughout
.param code_first=256 code_next=256 t_code=1
.include macro.inc

* Supply at 1.62 V, ramped to 1.98 V over 100 us after the second result (52.5 periods)
.param period=30.5176u
.param tstep={53.5*period}
vdd vdd 0 pwl(0 1.62 {tstep} 1.62 {tstep+100u} 1.98)
vclk clk_src 0 pulse(0 1.8 0 3n 3n {period/2-3n} {period})
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 {1.2*period} 0 {1.2*period+3n} 1.8)
rrst rst_src rst_n 1k
vpd pd_src 0 pwl(0 1.8 {3.3*period} 1.8 {3.3*period+3n} 0)
rpd pd_src pd 1k

* Result at 1.62 V in period 53, at 1.98 V from 86.5 periods, after a whole conversion at 1.98 V
.control
save v(out) v(vdd)
tran 20n 2.701m
meas tran vout_low avg v(out) from=1.6053m to=1.6297m
meas tran vout_high avg v(out) from=2.6551m to=2.6978m
let reg = abs(vout_high - vout_low) / 0.36 * 1000
echo "reg_mv_per_v = $&reg"
echo "vout_low_v = $&vout_low"
echo "vout_high_v = $&vout_high"
.endc
.end
