Coeta OTA loop gain inside the integrator and CDAC

.include ../analog/refgen.sp
.include ../analog/biasgen.sp
.include ../analog/ota.sp
.include ../analog/cdac.sp
.include ../analog/integrator.sp

.param vac=1 iac=0

* OTA in the integrator at one phase and one code
* Switch controls are levels: p1 sampling, p2 integration, rst Ci reset, vz REF at VSS,
* hold the hold switch. code is 0 or 511, the two ends of the CDAC.
.subckt otaloop vdd vss oo otaout vset
+ params: p1=0 p2=0 rst=0 vz=0 hold=0 code=0

* Core in rotation state 0, for PGATE and VCORE
rlo lo vss 1k
rhi hi vdd 1k
xref vdd vss vss vdd lo lo hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ hi lo lo lo lo lo lo lo lo lo lo hi hi hi hi hi
+ hi hi hi hi hi hi hi hi hi hi hi lo lo lo lo lo vcore pgate refgen

* Bias, OTA, CDAC and integrator
xbias vdd vss vss vdd pgate nbias vcm biasgen
xota vdd vss vss vdd ref sum oo nbias ota
xcdac sum otaout ref b b b b b b b b b b_n b_n b_n b_n b_n b_n b_n b_n b_n vdd vss cdac
xint vdd vss vcore vcm ref sum otaout out p1 p1_n p1 p1_n p2 p2_n p2 p2_n rst rst_n vz vz_n
+ hold hold_n vss vdd vss vdd integrator

* Switch controls through 1 kOhm
* Precharge and clear stay open.
vp1 p1_s vss {p1*vdd}
rp1 p1_s p1 1k
vp1n p1n_s vss {(1-p1)*vdd}
rp1n p1n_s p1_n 1k
vp2 p2_s vss {p2*vdd}
rp2 p2_s p2 1k
vp2n p2n_s vss {(1-p2)*vdd}
rp2n p2n_s p2_n 1k
vrst rst_s vss {rst*vdd}
rrst rst_s rst 1k
vrstn rstn_s vss {(1-rst)*vdd}
rrstn rstn_s rst_n 1k
vvz vz_s vss {vz*vdd}
rvz vz_s vz 1k
vvzn vzn_s vss {(1-vz)*vdd}
rvzn vzn_s vz_n 1k
vhold hold_s vss {hold*vdd}
rhold hold_s hold 1k
vholdn holdn_s vss {(1-hold)*vdd}
rholdn holdn_s hold_n 1k

* CDAC bits, all high at code 511 (every bit on REF), all low at code 0 (every bit in Ci)
vb b_s vss {code/511*vdd}
rb b_s b 1k
vbn bn_s vss {(1-code/511)*vdd}
rbn bn_s b_n 1k

* Wire loads of analog/coeta.sp
cw_sum sum vss 150f
cw_otaout otaout vss 300f
cw_vcore vcore vss 200f
cw_vcm vcm vss 200f
cw_ref ref vss 200f
cw_pgate pgate vss 100f
cw_out out vss 100f

* Gate load, 1 pF, as on the macro's bench
xload vdd out vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58

* DC charge on Ci
* These 10 GOhm paths stand for the charge that Ci holds, so that the operating point puts
* OTAOUT where the phase leaves it (about 2 VCM - vset, or -vset with REF at VSS). Their
* corner lies near 1 Hz, far under the loop crossover.
rfb otaout sum 10g
rset sum vset 10g
.ends otaloop

* Supply
vsup vdd 0 {vdd}

* DC levels of Ci
* Integration leaves OTAOUT near VCM + 0.7 V at code 511, the step and hold near 0.6 V.
vsetr vset_r 0 0.3
vseti vset_i 0 -0.4
vseth vset_h 0 -0.6

* Reset, sampling half of period 0
xr0 vdd 0 oo_r0 ot_r0 vset_r otaloop p1=1 rst=1 code=0
xr511 vdd 0 oo_r511 ot_r511 vset_r otaloop p1=1 rst=1 code=511

* Integrate, Cs on the summing node
xi0 vdd 0 oo_i0 ot_i0 vset_i otaloop p2=1 code=0
xi511 vdd 0 oo_i511 ot_i511 vset_i otaloop p2=1 code=511

* REF step, Cs sampling off the summing node
xs0 vdd 0 oo_s0 ot_s0 vset_h otaloop p1=1 vz=1 code=0
xs511 vdd 0 oo_s511 ot_s511 vset_h otaloop p1=1 vz=1 code=511

* Hold, low half of the last period
xh0 vdd 0 oo_h0 ot_h0 vset_h otaloop vz=1 hold=1 code=0
xh511 vdd 0 oo_h511 ot_h511 vset_h otaloop vz=1 hold=1 code=511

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
set num_threads=1
set wr_vecnames
save v(oo_r0) v(oo_r511) v(oo_i0) v(oo_i511) v(oo_s0) v(oo_s511) v(oo_h0) v(oo_h511)
save v(ot_r0) v(ot_r511) v(ot_i0) v(ot_i511) v(ot_s0) v(ot_s511) v(ot_h0) v(ot_h511)
save i(vinj_r0) i(vinj_r511) i(vinj_i0) i(vinj_i511) i(vinj_s0) i(vinj_s511) i(vinj_h0) i(vinj_h511)

* Operating points
echo "finding the operating point of eight configurations"
op
foreach c r0 r511 i0 i511 s0 s511 h0 h511
  let level = v(ot_$c)
  echo "OTA output in case $c: $&level V"
end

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
