Coeta refgen: loop gain of the drain-equalising loop

.include ../analog/refgen.sp
.include ../analog/biasgen.sp

* Rotation state, changed by alterparam below
.param state=0
.func on_a(u) {((u - state + 16) % 16) == 0}
.func on_b(u) {((u - state + 16) % 16) >= 1 && ((u - state + 16) % 16) <= 10}
.func on_c(u) {((u - state + 16) % 16) >= 11}

* Logic pin driver, 1 kOhm source impedance
.subckt pin out level=0
vpin drive 0 {level}
rpin drive out 1k
.ends pin

* Supply and control pins
vdd VDD 0 {vdd}
xpd PD pin level=0
xpdn PD_N pin level={vdd}
xsu SU pin level=0

* Rotation lines, active low
xsa0 SA_N0 pin level={vdd*(1 - on_a(0))}
xsa1 SA_N1 pin level={vdd*(1 - on_a(1))}
xsa2 SA_N2 pin level={vdd*(1 - on_a(2))}
xsa3 SA_N3 pin level={vdd*(1 - on_a(3))}
xsa4 SA_N4 pin level={vdd*(1 - on_a(4))}
xsa5 SA_N5 pin level={vdd*(1 - on_a(5))}
xsa6 SA_N6 pin level={vdd*(1 - on_a(6))}
xsa7 SA_N7 pin level={vdd*(1 - on_a(7))}
xsa8 SA_N8 pin level={vdd*(1 - on_a(8))}
xsa9 SA_N9 pin level={vdd*(1 - on_a(9))}
xsa10 SA_N10 pin level={vdd*(1 - on_a(10))}
xsa11 SA_N11 pin level={vdd*(1 - on_a(11))}
xsa12 SA_N12 pin level={vdd*(1 - on_a(12))}
xsa13 SA_N13 pin level={vdd*(1 - on_a(13))}
xsa14 SA_N14 pin level={vdd*(1 - on_a(14))}
xsa15 SA_N15 pin level={vdd*(1 - on_a(15))}
xsb0 SB_N0 pin level={vdd*(1 - on_b(0))}
xsb1 SB_N1 pin level={vdd*(1 - on_b(1))}
xsb2 SB_N2 pin level={vdd*(1 - on_b(2))}
xsb3 SB_N3 pin level={vdd*(1 - on_b(3))}
xsb4 SB_N4 pin level={vdd*(1 - on_b(4))}
xsb5 SB_N5 pin level={vdd*(1 - on_b(5))}
xsb6 SB_N6 pin level={vdd*(1 - on_b(6))}
xsb7 SB_N7 pin level={vdd*(1 - on_b(7))}
xsb8 SB_N8 pin level={vdd*(1 - on_b(8))}
xsb9 SB_N9 pin level={vdd*(1 - on_b(9))}
xsb10 SB_N10 pin level={vdd*(1 - on_b(10))}
xsb11 SB_N11 pin level={vdd*(1 - on_b(11))}
xsb12 SB_N12 pin level={vdd*(1 - on_b(12))}
xsb13 SB_N13 pin level={vdd*(1 - on_b(13))}
xsb14 SB_N14 pin level={vdd*(1 - on_b(14))}
xsb15 SB_N15 pin level={vdd*(1 - on_b(15))}
xsc0 SC_N0 pin level={vdd*(1 - on_c(0))}
xsc1 SC_N1 pin level={vdd*(1 - on_c(1))}
xsc2 SC_N2 pin level={vdd*(1 - on_c(2))}
xsc3 SC_N3 pin level={vdd*(1 - on_c(3))}
xsc4 SC_N4 pin level={vdd*(1 - on_c(4))}
xsc5 SC_N5 pin level={vdd*(1 - on_c(5))}
xsc6 SC_N6 pin level={vdd*(1 - on_c(6))}
xsc7 SC_N7 pin level={vdd*(1 - on_c(7))}
xsc8 SC_N8 pin level={vdd*(1 - on_c(8))}
xsc9 SC_N9 pin level={vdd*(1 - on_c(9))}
xsc10 SC_N10 pin level={vdd*(1 - on_c(10))}
xsc11 SC_N11 pin level={vdd*(1 - on_c(11))}
xsc12 SC_N12 pin level={vdd*(1 - on_c(12))}
xsc13 SC_N13 pin level={vdd*(1 - on_c(13))}
xsc14 SC_N14 pin level={vdd*(1 - on_c(14))}
xsc15 SC_N15 pin level={vdd*(1 - on_c(15))}

xdut VDD 0 PD PD_N SU
+ SA_N0 SA_N1 SA_N2 SA_N3 SA_N4 SA_N5 SA_N6 SA_N7 SA_N8 SA_N9 SA_N10 SA_N11 SA_N12 SA_N13 SA_N14 SA_N15
+ SB_N0 SB_N1 SB_N2 SB_N3 SB_N4 SB_N5 SB_N6 SB_N7 SB_N8 SB_N9 SB_N10 SB_N11 SB_N12 SB_N13 SB_N14 SB_N15
+ SC_N0 SC_N1 SC_N2 SC_N3 SC_N4 SC_N5 SC_N6 SC_N7 SC_N8 SC_N9 SC_N10 SC_N11 SC_N12 SC_N13 SC_N14 SC_N15
+ VCORE PGATE refgen

* PGATE load, biasgen itself
* biasgen draws through vsense, so i(vdd) + i(vsense) is the core's own current
vsense VDD VDDB 0
xbias VDDB 0 PD PD_N PGATE NBIAS VCM biasgen

* VCORE load, Cs in its sampling phase
xcs VCORE 0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* Wire loads, as in analog/coeta.sp
cw_pgate PGATE 0 100f
cw_vcore VCORE 0 200f

* Break the loop across the amplifier's output segment (xdut.xrao, no DC current) by Tian's
* method: vbrk in parallel with the segment injects a series voltage, iinj a shunt current.
* The segment is shorted by vbrk, so the operating point is that of the closed loop.
vbrk PGATE xdut.ao dc 0 ac 1
iinj 0 PGATE dc 0 ac 0

.control
set num_threads=1
set numdgt=7
let idc = 0

* Two AC runs a state: voltage, then current injection
foreach state 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam state=$state
  reset
  echo "loop: state $state"
  op
  let const.idc = -(i(vdd) + i(vsense))
  if $state = 0
    let icore_ua = const.idc / 16 * 1e6
    echo "icore_ua = $&icore_ua"
  end
  alter @vbrk[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 20 0.1 10meg
  let tv = -v(xdut.ao) / v(PGATE)
  set voltage_run = $curplot
  alter @vbrk[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 0.1 10meg
  let tv = {$voltage_run}.tv
  let ir = i(vbrk)
  let ti = ir / (1 - ir)
  let t = (tv * ti - 1) / (tv + ti + 2)
  let gain_db = db(t)
  let phase_deg = 180 / pi * cph(t)
  let supply = gain_db * 0 + const.idc
  wrdata loop.dat gain_db phase_deg supply
  set appendwrite
end
.endc

.end
