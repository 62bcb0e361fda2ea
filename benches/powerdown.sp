Coeta power-down current with the clock running

* Mid trim code throughout
.param code_first=256 code_next=256 t_code=1
.include macro.inc

* Active from 3.3 to 10.3 periods, then power-down
.param period=30.5176u
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 3n 3n {period/2-3n} {period})
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 {1.2*period} 0 {1.2*period+3n} {vdd})
rrst rst_src rst_n 1k
vpd pd_src 0 pwl(0 {vdd} {3.3*period} {vdd} {3.3*period+3n} 0 {10.3*period} 0 {10.3*period+3n} {vdd})
rpd pd_src pd 1k

* Average over periods 20 to 28, after the entry transient
.control
save i(vdd) v(out) v(ready)
tran 20n 0.8545m
meas tran idd avg i(vdd) from=0.61035m to=0.85449m
meas tran out_max max v(out) from=0.61035m to=0.85449m
let idd_na = abs(idd) * 1e9
echo "idd_na = $&idd_na"
echo "out_pd_v = $&out_max"
.endc
.end
