Coeta trim range at codes 0, 256 and 511

* Code 0 from the start, 256 from the third conversion, 511 from the fourth
.param period=30.5176u
.param code_first=0 code_next=511 t_code={58.3*period}
.param t_mid={40.3*period}
.csparam vdd_level={vdd}
.csparam t_mid={t_mid}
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

* Periods: conversions start at 19, 37, 55 and 73, each result is held from 0.5 before
* the next start. TRIM8 rises at 40.3 (code 256 from 55), the other bits at 58.3 (511 from 73).
.control
save v(out) v(ready) v(trim8)

* Move TRIM8 alone at t_mid, since macro.inc moves every bit at t_code
let t_mid_end = t_mid + 3e-9
alter @vt8n[pwl] = [ 0 0 $&t_mid 0 $&t_mid_end 1 ]
tran $&tran_step 2.8076m
echo "reading OUT after the holds of the conversions at codes 0, 256 and 511"
meas tran read0 avg v(out) from=1.6846m to=1.7090m
meas tran read256 avg v(out) from=2.2339m to=2.2583m
meas tran read511 avg v(out) from=2.7832m to=2.8076m
meas tran ready_low min v(ready) from=1.6846m to=2.8076m
meas tran trim8_early find v(trim8) at=1.5m

* Range, ratios and step, scaled to a 0.600 V output at mid-code
* OUT follows 1/Ci, so the mean slope of 1/OUT over the whole code range gives the step
* at mid-code; the step at code 511 is larger by ratio511 squared.
let ratio0 = read0 / read256
let ratio511 = read511 / read256
let range_mv = 600 * (read511 - read0) / read256
let step_mv = 600 * (read256 / read0 - read256 / read511) / 511
let step511_mv = step_mv * ratio511 * ratio511

* Print nothing if READY fell or TRIM8 did not move on its own
if ready_low < vdd_level / 2 | trim8_early < vdd_level / 2
  echo "READY fell or TRIM8 stayed low: no figures"
else
  echo "out0_v = $&read0"
  echo "out256_v = $&read256"
  echo "out511_v = $&read511"
  echo "ratio0 = $&ratio0"
  echo "ratio511 = $&ratio511"
  echo "range_mv = $&range_mv"
  echo "step_mv = $&step_mv"
  echo "step511_mv = $&step511_mv"
end
.endc
.end
