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
+ RA0 RA1 RA2 RA3 RA4 RA5 RA6 RA7 RA8 RA9 RA10 RA11 RA12 RA13 RA14 RA15
+ RB0 RB1 RB2 RB3 RB4 RB5 RB6 RB7 RB8 RB9 RB10 RB11 RB12 RB13 RB14 RB15
+ RC0 RC1 RC2 RC3 RC4 RC5 RC6 RC7 RC8 RC9 RC10 RC11 RC12 RC13 RC14 RC15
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
+ [q_readyq q_pdq q_suq q_pre_en q_hold_en q_vcmz_en q_rst_en q_smp_en q_tq8 q_tq7 q_tq6 q_tq5 q_tq4 q_tq3 q_tq2 q_tq1 q_tq0 q_rc15 q_rc14 q_rc13 q_rc12 q_rc11 q_rc10 q_rc9 q_rc8 q_rc7 q_rc6 q_rc5 q_rc4 q_rc3 q_rc2 q_rc1 q_rc0 q_rb15 q_rb14 q_rb13 q_rb12 q_rb11 q_rb10 q_rb9 q_rb8 q_rb7 q_rb6 q_rb5 q_rb4 q_rb3 q_rb2 q_rb1 q_rb0 q_ra15 q_ra14 q_ra13 q_ra12 q_ra11 q_ra10 q_ra9 q_ra8 q_ra7 q_ra6 q_ra5 q_ra4 q_ra3 q_ra2 q_ra1 q_ra0] coeta_seq

* Output drivers
* Edges of a standard-cell output at VDD; the 2 kOhm stands for its drive and the wire.
aout [q_ra0 q_ra1 q_ra2 q_ra3 q_ra4 q_ra5 q_ra6 q_ra7 q_ra8 q_ra9 q_ra10 q_ra11 q_ra12 q_ra13 q_ra14 q_ra15 q_rb0 q_rb1 q_rb2 q_rb3 q_rb4 q_rb5 q_rb6 q_rb7 q_rb8 q_rb9 q_rb10 q_rb11 q_rb12 q_rb13 q_rb14 q_rb15 q_rc0 q_rc1 q_rc2 q_rc3 q_rc4 q_rc5 q_rc6 q_rc7 q_rc8 q_rc9 q_rc10 q_rc11 q_rc12 q_rc13 q_rc14 q_rc15 q_tq0 q_tq1 q_tq2 q_tq3 q_tq4 q_tq5 q_tq6 q_tq7 q_tq8 q_smp_en q_rst_en q_vcmz_en q_hold_en q_pre_en q_suq q_pdq q_readyq]
+ [u_ra0 u_ra1 u_ra2 u_ra3 u_ra4 u_ra5 u_ra6 u_ra7 u_ra8 u_ra9 u_ra10 u_ra11 u_ra12 u_ra13 u_ra14 u_ra15 u_rb0 u_rb1 u_rb2 u_rb3 u_rb4 u_rb5 u_rb6 u_rb7 u_rb8 u_rb9 u_rb10 u_rb11 u_rb12 u_rb13 u_rb14 u_rb15 u_rc0 u_rc1 u_rc2 u_rc3 u_rc4 u_rc5 u_rc6 u_rc7 u_rc8 u_rc9 u_rc10 u_rc11 u_rc12 u_rc13 u_rc14 u_rc15 u_tq0 u_tq1 u_tq2 u_tq3 u_tq4 u_tq5 u_tq6 u_tq7 u_tq8 u_smp_en u_rst_en u_vcmz_en u_hold_en u_pre_en u_suq u_pdq u_readyq] seq_out
.model seq_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1.5n t_fall=1.5n
b_ra0 v_ra0 VSS v=v(u_ra0)*v(VDD,VSS)
b_ra1 v_ra1 VSS v=v(u_ra1)*v(VDD,VSS)
b_ra2 v_ra2 VSS v=v(u_ra2)*v(VDD,VSS)
b_ra3 v_ra3 VSS v=v(u_ra3)*v(VDD,VSS)
b_ra4 v_ra4 VSS v=v(u_ra4)*v(VDD,VSS)
b_ra5 v_ra5 VSS v=v(u_ra5)*v(VDD,VSS)
b_ra6 v_ra6 VSS v=v(u_ra6)*v(VDD,VSS)
b_ra7 v_ra7 VSS v=v(u_ra7)*v(VDD,VSS)
b_ra8 v_ra8 VSS v=v(u_ra8)*v(VDD,VSS)
b_ra9 v_ra9 VSS v=v(u_ra9)*v(VDD,VSS)
b_ra10 v_ra10 VSS v=v(u_ra10)*v(VDD,VSS)
b_ra11 v_ra11 VSS v=v(u_ra11)*v(VDD,VSS)
b_ra12 v_ra12 VSS v=v(u_ra12)*v(VDD,VSS)
b_ra13 v_ra13 VSS v=v(u_ra13)*v(VDD,VSS)
b_ra14 v_ra14 VSS v=v(u_ra14)*v(VDD,VSS)
b_ra15 v_ra15 VSS v=v(u_ra15)*v(VDD,VSS)
b_rb0 v_rb0 VSS v=v(u_rb0)*v(VDD,VSS)
b_rb1 v_rb1 VSS v=v(u_rb1)*v(VDD,VSS)
b_rb2 v_rb2 VSS v=v(u_rb2)*v(VDD,VSS)
b_rb3 v_rb3 VSS v=v(u_rb3)*v(VDD,VSS)
b_rb4 v_rb4 VSS v=v(u_rb4)*v(VDD,VSS)
b_rb5 v_rb5 VSS v=v(u_rb5)*v(VDD,VSS)
b_rb6 v_rb6 VSS v=v(u_rb6)*v(VDD,VSS)
b_rb7 v_rb7 VSS v=v(u_rb7)*v(VDD,VSS)
b_rb8 v_rb8 VSS v=v(u_rb8)*v(VDD,VSS)
b_rb9 v_rb9 VSS v=v(u_rb9)*v(VDD,VSS)
b_rb10 v_rb10 VSS v=v(u_rb10)*v(VDD,VSS)
b_rb11 v_rb11 VSS v=v(u_rb11)*v(VDD,VSS)
b_rb12 v_rb12 VSS v=v(u_rb12)*v(VDD,VSS)
b_rb13 v_rb13 VSS v=v(u_rb13)*v(VDD,VSS)
b_rb14 v_rb14 VSS v=v(u_rb14)*v(VDD,VSS)
b_rb15 v_rb15 VSS v=v(u_rb15)*v(VDD,VSS)
b_rc0 v_rc0 VSS v=v(u_rc0)*v(VDD,VSS)
b_rc1 v_rc1 VSS v=v(u_rc1)*v(VDD,VSS)
b_rc2 v_rc2 VSS v=v(u_rc2)*v(VDD,VSS)
b_rc3 v_rc3 VSS v=v(u_rc3)*v(VDD,VSS)
b_rc4 v_rc4 VSS v=v(u_rc4)*v(VDD,VSS)
b_rc5 v_rc5 VSS v=v(u_rc5)*v(VDD,VSS)
b_rc6 v_rc6 VSS v=v(u_rc6)*v(VDD,VSS)
b_rc7 v_rc7 VSS v=v(u_rc7)*v(VDD,VSS)
b_rc8 v_rc8 VSS v=v(u_rc8)*v(VDD,VSS)
b_rc9 v_rc9 VSS v=v(u_rc9)*v(VDD,VSS)
b_rc10 v_rc10 VSS v=v(u_rc10)*v(VDD,VSS)
b_rc11 v_rc11 VSS v=v(u_rc11)*v(VDD,VSS)
b_rc12 v_rc12 VSS v=v(u_rc12)*v(VDD,VSS)
b_rc13 v_rc13 VSS v=v(u_rc13)*v(VDD,VSS)
b_rc14 v_rc14 VSS v=v(u_rc14)*v(VDD,VSS)
b_rc15 v_rc15 VSS v=v(u_rc15)*v(VDD,VSS)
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
r_ra0 v_ra0 RA0 2k
r_ra1 v_ra1 RA1 2k
r_ra2 v_ra2 RA2 2k
r_ra3 v_ra3 RA3 2k
r_ra4 v_ra4 RA4 2k
r_ra5 v_ra5 RA5 2k
r_ra6 v_ra6 RA6 2k
r_ra7 v_ra7 RA7 2k
r_ra8 v_ra8 RA8 2k
r_ra9 v_ra9 RA9 2k
r_ra10 v_ra10 RA10 2k
r_ra11 v_ra11 RA11 2k
r_ra12 v_ra12 RA12 2k
r_ra13 v_ra13 RA13 2k
r_ra14 v_ra14 RA14 2k
r_ra15 v_ra15 RA15 2k
r_rb0 v_rb0 RB0 2k
r_rb1 v_rb1 RB1 2k
r_rb2 v_rb2 RB2 2k
r_rb3 v_rb3 RB3 2k
r_rb4 v_rb4 RB4 2k
r_rb5 v_rb5 RB5 2k
r_rb6 v_rb6 RB6 2k
r_rb7 v_rb7 RB7 2k
r_rb8 v_rb8 RB8 2k
r_rb9 v_rb9 RB9 2k
r_rb10 v_rb10 RB10 2k
r_rb11 v_rb11 RB11 2k
r_rb12 v_rb12 RB12 2k
r_rb13 v_rb13 RB13 2k
r_rb14 v_rb14 RB14 2k
r_rb15 v_rb15 RB15 2k
r_rc0 v_rc0 RC0 2k
r_rc1 v_rc1 RC1 2k
r_rc2 v_rc2 RC2 2k
r_rc3 v_rc3 RC3 2k
r_rc4 v_rc4 RC4 2k
r_rc5 v_rc5 RC5 2k
r_rc6 v_rc6 RC6 2k
r_rc7 v_rc7 RC7 2k
r_rc8 v_rc8 RC8 2k
r_rc9 v_rc9 RC9 2k
r_rc10 v_rc10 RC10 2k
r_rc11 v_rc11 RC11 2k
r_rc12 v_rc12 RC12 2k
r_rc13 v_rc13 RC13 2k
r_rc14 v_rc14 RC14 2k
r_rc15 v_rc15 RC15 2k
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
