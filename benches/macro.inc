* Coeta macro with its bench pins

* KLU takes a third off the transient time of the whole macro; no deck that includes
* this file runs .noise, which KLU breaks.
.option klu

.include ../analog/refgen.sp
.include ../analog/biasgen.sp
.include ../analog/ota.sp
.include ../analog/cdac.sp
.include ../analog/integrator.sp
.include ../analog/phasegen.sp
.include ../analog/swdrv.sp
.include ../analog/sequencer.sp
.include ../analog/coeta.sp
.model coeta_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/coeta_sequencer.vvp"]

* DEM on, each pin through 1 kOhm
* Every pin source is a 0/1 waveform scaled by the bench's supply node, so the pins
* follow the supply wherever a bench moves it.
bdem dem_src 0 v=v(vdd)
rdem dem_src dem_en 1k

* Trim code: code_first until t_code, then code_next (the deck sets all three)
.func trimbit(code, bit) {floor(code/2**bit) - 2*floor(code/2**(bit+1))}
vt0n t0_n 0 pwl(0 {trimbit(code_first,0)} {t_code} {trimbit(code_first,0)} {t_code+3n} {trimbit(code_next,0)})
vt1n t1_n 0 pwl(0 {trimbit(code_first,1)} {t_code} {trimbit(code_first,1)} {t_code+3n} {trimbit(code_next,1)})
vt2n t2_n 0 pwl(0 {trimbit(code_first,2)} {t_code} {trimbit(code_first,2)} {t_code+3n} {trimbit(code_next,2)})
vt3n t3_n 0 pwl(0 {trimbit(code_first,3)} {t_code} {trimbit(code_first,3)} {t_code+3n} {trimbit(code_next,3)})
vt4n t4_n 0 pwl(0 {trimbit(code_first,4)} {t_code} {trimbit(code_first,4)} {t_code+3n} {trimbit(code_next,4)})
vt5n t5_n 0 pwl(0 {trimbit(code_first,5)} {t_code} {trimbit(code_first,5)} {t_code+3n} {trimbit(code_next,5)})
vt6n t6_n 0 pwl(0 {trimbit(code_first,6)} {t_code} {trimbit(code_first,6)} {t_code+3n} {trimbit(code_next,6)})
vt7n t7_n 0 pwl(0 {trimbit(code_first,7)} {t_code} {trimbit(code_first,7)} {t_code+3n} {trimbit(code_next,7)})
vt8n t8_n 0 pwl(0 {trimbit(code_first,8)} {t_code} {trimbit(code_first,8)} {t_code+3n} {trimbit(code_next,8)})
bt0 t0_src 0 v=v(vdd)*v(t0_n)
bt1 t1_src 0 v=v(vdd)*v(t1_n)
bt2 t2_src 0 v=v(vdd)*v(t2_n)
bt3 t3_src 0 v=v(vdd)*v(t3_n)
bt4 t4_src 0 v=v(vdd)*v(t4_n)
bt5 t5_src 0 v=v(vdd)*v(t5_n)
bt6 t6_src 0 v=v(vdd)*v(t6_n)
bt7 t7_src 0 v=v(vdd)*v(t7_n)
bt8 t8_src 0 v=v(vdd)*v(t8_n)
rt0 t0_src trim0 1k
rt1 t1_src trim1 1k
rt2 t2_src trim2 1k
rt3 t3_src trim3 1k
rt4 t4_src trim4 1k
rt5 t5_src trim5 1k
rt6 t6_src trim6 1k
rt7 t7_src trim7 1k
rt8 t8_src trim8 1k

* Macro
xdut vdd 0 clk rst_n pd dem_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 out ready coeta

* Gate load, 1 pF
* A PMOS gate in inversion, so its capacitance is the full 120 um2 of oxide at 0.6 V.
xload vdd out vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
cready ready 0 50f
