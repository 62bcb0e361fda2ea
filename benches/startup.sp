Coeta core start-up from supply ramps, a supply dip and power-down release

* Mid trim code throughout
.param code_first=256 code_next=256 t_code=1
.include macro.inc
.include macro_settings.inc

* Supply events, in periods
* The supply is up for the first 6 periods, so the sequencer leaves reset and its SU
* pulse (cycles 1 and 2) is over. Then: 0 V from 6 to 9 and a 50 us ramp, a dip to 0 V
* at 25 for one period with a 50 us ramp back, 0 V from 43 to 44 and a 1.5 ms ramp, and
* PD from 109 to 113.3. Each event has at least 15 periods (458 us) before the next one.
.param period=30.5176u
.param ramp=50u
.param slow=1.5m
vdd vdd 0 pwl(0 {vdd} {6*period} {vdd} {6*period+5u} 0 {9*period} 0 {9*period+ramp} {vdd}
+ {25*period} {vdd} {25*period+5u} 0 {26*period} 0 {26*period+ramp} {vdd}
+ {43*period} {vdd} {43*period+5u} 0 {44*period} 0 {44*period+slow} {vdd})

* CLK and PD follow the supply
vclk clk_n 0 pulse(0 1 0 3n 3n {period/2-3n} {period})
bclk clk_src 0 v=v(vdd)*v(clk_n)
rclk clk_src clk 1k
vpd pd_n 0 pwl(0 0 {109*period} 0 {109*period+3n} 1 {113.3*period} 1 {113.3*period+3n} 0)
bpd pd_src 0 v=v(vdd)*v(pd_n)
rpd pd_src pd 1k

* RST_N comes from the always-on domain at the corner's level and is released at once,
* so the sequencer keeps its state through the supply events. The start-up sensor acts
* alone on every supply event, and SU only on the PD release.
vrst rst_src 0 pwl(0 0 {0.2*period} 0 {0.2*period+3n} {vdd})
rrst rst_src rst_n 1k

.control
save v(xdut.vcore) v(clk) v(vdd) v(pd) v(xdut.xref.y)
tran $&tran_step 3.937m
wrdata startup.dat v(xdut.vcore) v(clk) v(vdd) v(pd) v(xdut.xref.y)
.endc
.end
