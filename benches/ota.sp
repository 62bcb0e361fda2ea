Coeta OTA loop gain in its integrator configurations

.include ../analog/ota.sp
.include ../analog/biasgen.sp
.include ../analog/refgen.sp

.param vac=1 iac=0

* Switch, on while en is high
.subckt tg a b en en_n vdd vss
xn a en b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xp a en_n b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
.ends tg

* Integrator around the OTA
* Capacitors are counted in 9.245 fF unit cells: Cs 110, fixed Ci 1978, CDAC 511 split into bits
* inside Ci (non) and bits parked on REF (noff).
.subckt intnet vdd vss otaout sum ref vcm vcore hold p1 p1_n p2 p2_n rst rst_n vz vz_n hd hd_n vset
+ params: non=511 noff=0

* Sampling capacitor
xcs csl csr sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=110
xp1r csr p1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xp1l csl vcore p1 p1_n vdd vss tg
xp2a csr sum p2 p2_n vdd vss tg
xp2b csl vcm p2 p2_n vdd vss tg

* Integration capacitor and CDAC
xcif sum otaout sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1978
xcon sum bon sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m={non}
xson bon otaout vdd vss vdd vss tg
xcoff sum boff sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m={noff}
xsoff boff ref vdd vss vdd vss tg

* Reset
xrst otaout sum rst rst_n vdd vss tg

* REF to VCM, or to VSS while vz is high
xvcm ref vcm vz_n vz vdd vss tg
xvz ref vz vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* Hold and load
xhold otaout hold hd hd_n vdd vss tg
xch hold vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=216
cload hold vss 1p

* Wire and bottom-plate loads
csum sum vss 0.5p
cwire otaout vss 0.3p
cbot otaout vss 1p

* DC charge on Ci
* These 10 GOhm paths stand for the charge that Ci holds, so that the operating point puts OTAOUT
* where the phase leaves it. Their corner lies near 1 Hz, far under the loop crossover.
rfb otaout sum 10g
rset sum vset 10g
.ends intnet

* OTA with its bias and the core that biases it
.subckt otaloop vdd vdd_ota vss pd pd_n oo otaout vset p1 p1_n p2 p2_n rst rst_n vz vz_n hd hd_n
+ params: non=511 noff=0
* Core in rotation state 0, for PGATE and VCORE
rlo lo vss 1k
rhi hi vdd 1k
xref vdd vss pd pd_n lo lo hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ hi lo lo lo lo lo lo lo lo lo lo hi hi hi hi hi
+ hi hi hi hi hi hi hi hi hi hi hi lo lo lo lo lo vcore pgate refgen
xbias vdd vss pd pd_n pgate nbias vcm biasgen
xota vdd_ota vss pd pd_n ref sum oo nbias ota
xnet vdd vss otaout sum ref vcm vcore hold p1 p1_n p2 p2_n rst rst_n vz vz_n hd hd_n vset intnet
+ non={non} noff={noff}
.ends otaloop

* Supplies and pins
vsup vdd 0 {vdd}
vsota vdd vdd_ota 0
vpd pd_src 0 0
rpd pd_src pd 1k
vpdn pd_n_src 0 {vdd}
rpdn pd_n_src pd_n 1k

* DC levels of Ci
vsetr vset_r 0 0.3
vseti vset_i 0 -0.4
vseth vset_h 0 -0.6

* Reset at codes 0 and 511
xr0 vdd vdd_ota 0 pd pd_n oo_r0 ot_r0 vset_r vdd 0 0 vdd vdd 0 0 vdd 0 vdd otaloop non=511 noff=0
xr511 vdd vdd 0 pd pd_n oo_r511 ot_r511 vset_r vdd 0 0 vdd vdd 0 0 vdd 0 vdd otaloop non=0 noff=511

* Integrate
xi0 vdd vdd 0 pd pd_n oo_i0 ot_i0 vset_i 0 vdd vdd 0 0 vdd 0 vdd 0 vdd otaloop non=511 noff=0
xi511 vdd vdd 0 pd pd_n oo_i511 ot_i511 vset_i 0 vdd vdd 0 0 vdd 0 vdd 0 vdd otaloop non=0 noff=511

* Step
xs0 vdd vdd 0 pd pd_n oo_s0 ot_s0 vset_h vdd 0 0 vdd 0 vdd vdd 0 0 vdd otaloop non=511 noff=0
xs511 vdd vdd 0 pd pd_n oo_s511 ot_s511 vset_h vdd 0 0 vdd 0 vdd vdd 0 0 vdd otaloop non=0 noff=511

* Hold
* Cs stays on its sampling switches here, which only keeps its plates at a defined DC level,
* since it is off the summing node either way.
xh0 vdd vdd 0 pd pd_n oo_h0 ot_h0 vset_h vdd 0 0 vdd 0 vdd vdd 0 vdd 0 otaloop non=511 noff=0
xh511 vdd vdd 0 pd pd_n oo_h511 ot_h511 vset_h vdd 0 0 vdd 0 vdd vdd 0 vdd 0 otaloop non=0 noff=511

* Loop breaks at the OTA output
vinj_r0 ot_r0 oo_r0 dc 0 ac {vac}
iinj_r0 0 oo_r0 dc 0 ac {iac}
vinj_r511 ot_r511 oo_r511 dc 0 ac {vac}
iinj_r511 0 oo_r511 dc 0 ac {iac}
vinj_i0 ot_i0 oo_i0 dc 0 ac {vac}
iinj_i0 0 oo_i0 dc 0 ac {iac}
vinj_i511 ot_i511 oo_i511 dc 0 ac {vac}
iinj_i511 0 oo_i511 dc 0 ac {iac}
vinj_s0 ot_s0 oo_s0 dc 0 ac {vac}
iinj_s0 0 oo_s0 dc 0 ac {iac}
vinj_s511 ot_s511 oo_s511 dc 0 ac {vac}
iinj_s511 0 oo_s511 dc 0 ac {iac}
vinj_h0 ot_h0 oo_h0 dc 0 ac {vac}
iinj_h0 0 oo_h0 dc 0 ac {iac}
vinj_h511 ot_h511 oo_h511 dc 0 ac {vac}
iinj_h511 0 oo_h511 dc 0 ac {iac}

.control
set wr_vecnames
save i(vsota)
save v(oo_r0) v(oo_r511) v(oo_i0) v(oo_i511) v(oo_s0) v(oo_s511) v(oo_h0) v(oo_h511)
save v(ot_r0) v(ot_r511) v(ot_i0) v(ot_i511) v(ot_s0) v(ot_s511) v(ot_h0) v(ot_h511)
save i(vinj_r0) i(vinj_r511) i(vinj_i0) i(vinj_i511) i(vinj_s0) i(vinj_s511) i(vinj_h0) i(vinj_h511)

* Supply current from a transient
echo "running the supply-current transient"
tran 0.5u 40u
let iota_ua = mean(i(vsota)) * 1e6
echo "iota_ua = $&iota_ua"
let vout_reset = v(ot_r0)[length(v(ot_r0)) - 1]
let vout_integrate = v(ot_i511)[length(v(ot_i511)) - 1]
let vout_hold = v(ot_h0)[length(v(ot_h0)) - 1]
echo "OTA output levels: reset $&vout_reset V, integrate $&vout_integrate V, hold $&vout_hold V"

* Voltage injection
echo "running voltage injection"
ac dec 40 0.1 100meg
foreach c r0 r511 i0 i511 s0 s511 h0 h511
  let tv_$c = -v(oo_$c) / v(ot_$c)
end

* Current injection
echo "running current injection"
alterparam vac=0
alterparam iac=1
reset
ac dec 40 0.1 100meg

* Middlebrook loop gain
* The low-frequency loop gain equals the OTA's own gain only in reset, where a switch closes the
* loop. Elsewhere the 10 GOhm DC paths and switch leakage set it lower.
foreach c r0 r511 i0 i511 s0 s511 h0 h511
  let ti = (1 + i(vinj_$c)) / (-i(vinj_$c))
  let tv = ac1.tv_$c
  let loop_$c = (tv * ti - 1) / (tv + ti + 2)
  wrdata ota_{$c}.dat loop_$c
  echo "wrote ota_{$c}.dat"
end
.endc

.end
