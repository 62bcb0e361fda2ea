* Coeta sequencer, d_cosim view

* This is the simulation view of rtl/coeta_sequencer.sv. It draws no supply current: the
* sequencer's current and leakage on VDD come from the flow's power report and the kit's
* Liberty, and are stated beside the analog macro's figures.
*
* The bridges follow the macro's own VDD node, as the cells would on that supply: each
* input is read against half of v(VDD), and each output is a 0/1 level scaled by v(VDD).
* A bridge level taken from the corner's vdd stays fixed when a bench moves the supply, so
* the logic would drive 1.8 V lines into a 1.62 V or 1.98 V macro, or into an unpowered one.
*
* The deck must define the model, because signoff substitutes $ROOT only there:
* .model coeta_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/coeta_sequencer.vvp"]
*
* d_cosim takes each vector with its most significant bit first.

.subckt sequencer VDD VSS CLK RST_N PD DEM_EN
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8
+ RA_N0 RA_N1 RA_N2 RA_N3 RA_N4 RA_N5 RA_N6 RA_N7 RA_N8 RA_N9 RA_N10 RA_N11 RA_N12 RA_N13 RA_N14 RA_N15
+ RB_N0 RB_N1 RB_N2 RB_N3 RB_N4 RB_N5 RB_N6 RB_N7 RB_N8 RB_N9 RB_N10 RB_N11 RB_N12 RB_N13 RB_N14 RB_N15
+ RC_N0 RC_N1 RC_N2 RC_N3 RC_N4 RC_N5 RC_N6 RC_N7 RC_N8 RC_N9 RC_N10 RC_N11 RC_N12 RC_N13 RC_N14 RC_N15
+ TQ0 TQ1 TQ2 TQ3 TQ4 TQ5 TQ6 TQ7 TQ8
+ SMP_EN RST_EN VCMZ_EN HOLD_EN PRE_EN SUQ PDQ READYQ

* Inputs as a share of VDD, switching at half of it
* The floor of 0.1 V keeps the share finite while VDD is at 0 V.
b_in_clk s_clk VSS v=v(CLK,VSS)/max(v(VDD,VSS),0.1)
b_in_rst_n s_rst_n VSS v=v(RST_N,VSS)/max(v(VDD,VSS),0.1)
b_in_pd s_pd VSS v=v(PD,VSS)/max(v(VDD,VSS),0.1)
b_in_dem_en s_dem_en VSS v=v(DEM_EN,VSS)/max(v(VDD,VSS),0.1)
b_in_trim0 s_trim0 VSS v=v(TRIM0,VSS)/max(v(VDD,VSS),0.1)
b_in_trim1 s_trim1 VSS v=v(TRIM1,VSS)/max(v(VDD,VSS),0.1)
b_in_trim2 s_trim2 VSS v=v(TRIM2,VSS)/max(v(VDD,VSS),0.1)
b_in_trim3 s_trim3 VSS v=v(TRIM3,VSS)/max(v(VDD,VSS),0.1)
b_in_trim4 s_trim4 VSS v=v(TRIM4,VSS)/max(v(VDD,VSS),0.1)
b_in_trim5 s_trim5 VSS v=v(TRIM5,VSS)/max(v(VDD,VSS),0.1)
b_in_trim6 s_trim6 VSS v=v(TRIM6,VSS)/max(v(VDD,VSS),0.1)
b_in_trim7 s_trim7 VSS v=v(TRIM7,VSS)/max(v(VDD,VSS),0.1)
b_in_trim8 s_trim8 VSS v=v(TRIM8,VSS)/max(v(VDD,VSS),0.1)
ain [%vd(s_clk VSS) %vd(s_rst_n VSS) %vd(s_pd VSS) %vd(s_dem_en VSS) %vd(s_trim0 VSS) %vd(s_trim1 VSS) %vd(s_trim2 VSS) %vd(s_trim3 VSS) %vd(s_trim4 VSS) %vd(s_trim5 VSS) %vd(s_trim6 VSS) %vd(s_trim7 VSS) %vd(s_trim8 VSS)]
+ [d_clk d_rst_n d_pd d_dem_en d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5 d_trim6 d_trim7 d_trim8] seq_in
.model seq_in adc_bridge in_low=0.5 in_high=0.5 rise_delay=100p fall_delay=100p

* Logic
alogic [d_trim8 d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_dem_en d_pd d_rst_n d_clk]
+ [q_readyq q_pdq q_suq q_pre_en q_hold_en q_vcmz_en q_rst_en q_smp_en q_tq8 q_tq7 q_tq6 q_tq5 q_tq4 q_tq3 q_tq2 q_tq1 q_tq0 q_rc_n15 q_rc_n14 q_rc_n13 q_rc_n12 q_rc_n11 q_rc_n10 q_rc_n9 q_rc_n8 q_rc_n7 q_rc_n6 q_rc_n5 q_rc_n4 q_rc_n3 q_rc_n2 q_rc_n1 q_rc_n0 q_rb_n15 q_rb_n14 q_rb_n13 q_rb_n12 q_rb_n11 q_rb_n10 q_rb_n9 q_rb_n8 q_rb_n7 q_rb_n6 q_rb_n5 q_rb_n4 q_rb_n3 q_rb_n2 q_rb_n1 q_rb_n0 q_ra_n15 q_ra_n14 q_ra_n13 q_ra_n12 q_ra_n11 q_ra_n10 q_ra_n9 q_ra_n8 q_ra_n7 q_ra_n6 q_ra_n5 q_ra_n4 q_ra_n3 q_ra_n2 q_ra_n1 q_ra_n0] coeta_seq

* Output drivers
* Edges of a standard-cell output at VDD; the 2 kOhm stands for its drive and the wire.
aout [q_ra_n0 q_ra_n1 q_ra_n2 q_ra_n3 q_ra_n4 q_ra_n5 q_ra_n6 q_ra_n7 q_ra_n8 q_ra_n9 q_ra_n10 q_ra_n11 q_ra_n12 q_ra_n13 q_ra_n14 q_ra_n15 q_rb_n0 q_rb_n1 q_rb_n2 q_rb_n3 q_rb_n4 q_rb_n5 q_rb_n6 q_rb_n7 q_rb_n8 q_rb_n9 q_rb_n10 q_rb_n11 q_rb_n12 q_rb_n13 q_rb_n14 q_rb_n15 q_rc_n0 q_rc_n1 q_rc_n2 q_rc_n3 q_rc_n4 q_rc_n5 q_rc_n6 q_rc_n7 q_rc_n8 q_rc_n9 q_rc_n10 q_rc_n11 q_rc_n12 q_rc_n13 q_rc_n14 q_rc_n15 q_tq0 q_tq1 q_tq2 q_tq3 q_tq4 q_tq5 q_tq6 q_tq7 q_tq8 q_smp_en q_rst_en q_vcmz_en q_hold_en q_pre_en q_suq q_pdq q_readyq]
+ [u_ra_n0 u_ra_n1 u_ra_n2 u_ra_n3 u_ra_n4 u_ra_n5 u_ra_n6 u_ra_n7 u_ra_n8 u_ra_n9 u_ra_n10 u_ra_n11 u_ra_n12 u_ra_n13 u_ra_n14 u_ra_n15 u_rb_n0 u_rb_n1 u_rb_n2 u_rb_n3 u_rb_n4 u_rb_n5 u_rb_n6 u_rb_n7 u_rb_n8 u_rb_n9 u_rb_n10 u_rb_n11 u_rb_n12 u_rb_n13 u_rb_n14 u_rb_n15 u_rc_n0 u_rc_n1 u_rc_n2 u_rc_n3 u_rc_n4 u_rc_n5 u_rc_n6 u_rc_n7 u_rc_n8 u_rc_n9 u_rc_n10 u_rc_n11 u_rc_n12 u_rc_n13 u_rc_n14 u_rc_n15 u_tq0 u_tq1 u_tq2 u_tq3 u_tq4 u_tq5 u_tq6 u_tq7 u_tq8 u_smp_en u_rst_en u_vcmz_en u_hold_en u_pre_en u_suq u_pdq u_readyq] seq_out
.model seq_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1.5n t_fall=1.5n
b_ra_n0 v_ra_n0 VSS v=v(u_ra_n0)*v(VDD,VSS)
b_ra_n1 v_ra_n1 VSS v=v(u_ra_n1)*v(VDD,VSS)
b_ra_n2 v_ra_n2 VSS v=v(u_ra_n2)*v(VDD,VSS)
b_ra_n3 v_ra_n3 VSS v=v(u_ra_n3)*v(VDD,VSS)
b_ra_n4 v_ra_n4 VSS v=v(u_ra_n4)*v(VDD,VSS)
b_ra_n5 v_ra_n5 VSS v=v(u_ra_n5)*v(VDD,VSS)
b_ra_n6 v_ra_n6 VSS v=v(u_ra_n6)*v(VDD,VSS)
b_ra_n7 v_ra_n7 VSS v=v(u_ra_n7)*v(VDD,VSS)
b_ra_n8 v_ra_n8 VSS v=v(u_ra_n8)*v(VDD,VSS)
b_ra_n9 v_ra_n9 VSS v=v(u_ra_n9)*v(VDD,VSS)
b_ra_n10 v_ra_n10 VSS v=v(u_ra_n10)*v(VDD,VSS)
b_ra_n11 v_ra_n11 VSS v=v(u_ra_n11)*v(VDD,VSS)
b_ra_n12 v_ra_n12 VSS v=v(u_ra_n12)*v(VDD,VSS)
b_ra_n13 v_ra_n13 VSS v=v(u_ra_n13)*v(VDD,VSS)
b_ra_n14 v_ra_n14 VSS v=v(u_ra_n14)*v(VDD,VSS)
b_ra_n15 v_ra_n15 VSS v=v(u_ra_n15)*v(VDD,VSS)
b_rb_n0 v_rb_n0 VSS v=v(u_rb_n0)*v(VDD,VSS)
b_rb_n1 v_rb_n1 VSS v=v(u_rb_n1)*v(VDD,VSS)
b_rb_n2 v_rb_n2 VSS v=v(u_rb_n2)*v(VDD,VSS)
b_rb_n3 v_rb_n3 VSS v=v(u_rb_n3)*v(VDD,VSS)
b_rb_n4 v_rb_n4 VSS v=v(u_rb_n4)*v(VDD,VSS)
b_rb_n5 v_rb_n5 VSS v=v(u_rb_n5)*v(VDD,VSS)
b_rb_n6 v_rb_n6 VSS v=v(u_rb_n6)*v(VDD,VSS)
b_rb_n7 v_rb_n7 VSS v=v(u_rb_n7)*v(VDD,VSS)
b_rb_n8 v_rb_n8 VSS v=v(u_rb_n8)*v(VDD,VSS)
b_rb_n9 v_rb_n9 VSS v=v(u_rb_n9)*v(VDD,VSS)
b_rb_n10 v_rb_n10 VSS v=v(u_rb_n10)*v(VDD,VSS)
b_rb_n11 v_rb_n11 VSS v=v(u_rb_n11)*v(VDD,VSS)
b_rb_n12 v_rb_n12 VSS v=v(u_rb_n12)*v(VDD,VSS)
b_rb_n13 v_rb_n13 VSS v=v(u_rb_n13)*v(VDD,VSS)
b_rb_n14 v_rb_n14 VSS v=v(u_rb_n14)*v(VDD,VSS)
b_rb_n15 v_rb_n15 VSS v=v(u_rb_n15)*v(VDD,VSS)
b_rc_n0 v_rc_n0 VSS v=v(u_rc_n0)*v(VDD,VSS)
b_rc_n1 v_rc_n1 VSS v=v(u_rc_n1)*v(VDD,VSS)
b_rc_n2 v_rc_n2 VSS v=v(u_rc_n2)*v(VDD,VSS)
b_rc_n3 v_rc_n3 VSS v=v(u_rc_n3)*v(VDD,VSS)
b_rc_n4 v_rc_n4 VSS v=v(u_rc_n4)*v(VDD,VSS)
b_rc_n5 v_rc_n5 VSS v=v(u_rc_n5)*v(VDD,VSS)
b_rc_n6 v_rc_n6 VSS v=v(u_rc_n6)*v(VDD,VSS)
b_rc_n7 v_rc_n7 VSS v=v(u_rc_n7)*v(VDD,VSS)
b_rc_n8 v_rc_n8 VSS v=v(u_rc_n8)*v(VDD,VSS)
b_rc_n9 v_rc_n9 VSS v=v(u_rc_n9)*v(VDD,VSS)
b_rc_n10 v_rc_n10 VSS v=v(u_rc_n10)*v(VDD,VSS)
b_rc_n11 v_rc_n11 VSS v=v(u_rc_n11)*v(VDD,VSS)
b_rc_n12 v_rc_n12 VSS v=v(u_rc_n12)*v(VDD,VSS)
b_rc_n13 v_rc_n13 VSS v=v(u_rc_n13)*v(VDD,VSS)
b_rc_n14 v_rc_n14 VSS v=v(u_rc_n14)*v(VDD,VSS)
b_rc_n15 v_rc_n15 VSS v=v(u_rc_n15)*v(VDD,VSS)
b_tq0 v_tq0 VSS v=v(u_tq0)*v(VDD,VSS)
b_tq1 v_tq1 VSS v=v(u_tq1)*v(VDD,VSS)
b_tq2 v_tq2 VSS v=v(u_tq2)*v(VDD,VSS)
b_tq3 v_tq3 VSS v=v(u_tq3)*v(VDD,VSS)
b_tq4 v_tq4 VSS v=v(u_tq4)*v(VDD,VSS)
b_tq5 v_tq5 VSS v=v(u_tq5)*v(VDD,VSS)
b_tq6 v_tq6 VSS v=v(u_tq6)*v(VDD,VSS)
b_tq7 v_tq7 VSS v=v(u_tq7)*v(VDD,VSS)
b_tq8 v_tq8 VSS v=v(u_tq8)*v(VDD,VSS)
b_smp_en v_smp_en VSS v=v(u_smp_en)*v(VDD,VSS)
b_rst_en v_rst_en VSS v=v(u_rst_en)*v(VDD,VSS)
b_vcmz_en v_vcmz_en VSS v=v(u_vcmz_en)*v(VDD,VSS)
b_hold_en v_hold_en VSS v=v(u_hold_en)*v(VDD,VSS)
b_pre_en v_pre_en VSS v=v(u_pre_en)*v(VDD,VSS)
b_suq v_suq VSS v=v(u_suq)*v(VDD,VSS)
b_pdq v_pdq VSS v=v(u_pdq)*v(VDD,VSS)
b_readyq v_readyq VSS v=v(u_readyq)*v(VDD,VSS)
r_ra_n0 v_ra_n0 RA_N0 2k
r_ra_n1 v_ra_n1 RA_N1 2k
r_ra_n2 v_ra_n2 RA_N2 2k
r_ra_n3 v_ra_n3 RA_N3 2k
r_ra_n4 v_ra_n4 RA_N4 2k
r_ra_n5 v_ra_n5 RA_N5 2k
r_ra_n6 v_ra_n6 RA_N6 2k
r_ra_n7 v_ra_n7 RA_N7 2k
r_ra_n8 v_ra_n8 RA_N8 2k
r_ra_n9 v_ra_n9 RA_N9 2k
r_ra_n10 v_ra_n10 RA_N10 2k
r_ra_n11 v_ra_n11 RA_N11 2k
r_ra_n12 v_ra_n12 RA_N12 2k
r_ra_n13 v_ra_n13 RA_N13 2k
r_ra_n14 v_ra_n14 RA_N14 2k
r_ra_n15 v_ra_n15 RA_N15 2k
r_rb_n0 v_rb_n0 RB_N0 2k
r_rb_n1 v_rb_n1 RB_N1 2k
r_rb_n2 v_rb_n2 RB_N2 2k
r_rb_n3 v_rb_n3 RB_N3 2k
r_rb_n4 v_rb_n4 RB_N4 2k
r_rb_n5 v_rb_n5 RB_N5 2k
r_rb_n6 v_rb_n6 RB_N6 2k
r_rb_n7 v_rb_n7 RB_N7 2k
r_rb_n8 v_rb_n8 RB_N8 2k
r_rb_n9 v_rb_n9 RB_N9 2k
r_rb_n10 v_rb_n10 RB_N10 2k
r_rb_n11 v_rb_n11 RB_N11 2k
r_rb_n12 v_rb_n12 RB_N12 2k
r_rb_n13 v_rb_n13 RB_N13 2k
r_rb_n14 v_rb_n14 RB_N14 2k
r_rb_n15 v_rb_n15 RB_N15 2k
r_rc_n0 v_rc_n0 RC_N0 2k
r_rc_n1 v_rc_n1 RC_N1 2k
r_rc_n2 v_rc_n2 RC_N2 2k
r_rc_n3 v_rc_n3 RC_N3 2k
r_rc_n4 v_rc_n4 RC_N4 2k
r_rc_n5 v_rc_n5 RC_N5 2k
r_rc_n6 v_rc_n6 RC_N6 2k
r_rc_n7 v_rc_n7 RC_N7 2k
r_rc_n8 v_rc_n8 RC_N8 2k
r_rc_n9 v_rc_n9 RC_N9 2k
r_rc_n10 v_rc_n10 RC_N10 2k
r_rc_n11 v_rc_n11 RC_N11 2k
r_rc_n12 v_rc_n12 RC_N12 2k
r_rc_n13 v_rc_n13 RC_N13 2k
r_rc_n14 v_rc_n14 RC_N14 2k
r_rc_n15 v_rc_n15 RC_N15 2k
r_tq0 v_tq0 TQ0 2k
r_tq1 v_tq1 TQ1 2k
r_tq2 v_tq2 TQ2 2k
r_tq3 v_tq3 TQ3 2k
r_tq4 v_tq4 TQ4 2k
r_tq5 v_tq5 TQ5 2k
r_tq6 v_tq6 TQ6 2k
r_tq7 v_tq7 TQ7 2k
r_tq8 v_tq8 TQ8 2k
r_smp_en v_smp_en SMP_EN 2k
r_rst_en v_rst_en RST_EN 2k
r_vcmz_en v_vcmz_en VCMZ_EN 2k
r_hold_en v_hold_en HOLD_EN 2k
r_pre_en v_pre_en PRE_EN 2k
r_suq v_suq SUQ 2k
r_pdq v_pdq PDQ 2k
r_readyq v_readyq READYQ 2k

.ends sequencer
