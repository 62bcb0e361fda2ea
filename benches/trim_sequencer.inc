* Sequencer stand-in for the trim bench, written by scripts/gen_trim_sequencer.py

* The logic's outputs in steady operation, so that one conversion runs from an
* active operating point without the wake-up. Each output swings to {vdd} through
* the 2 kOhm and few-ns edges of the d_cosim view. The deck sets dem to 1 for the
* rotation, or to 0 to freeze it in state 0 as DEM_EN low does.
*
* The deck starts CLK high, so that its operating point lies inside period 0 with Ci
* in reset and the OTA in unity gain. Period 0 needs no warm-up before it.
.subckt sequencer VDD VSS CLK RST_N PD DEM_EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 RA0 RA1 RA2 RA3 RA4 RA5 RA6 RA7 RA8 RA9 RA10 RA11 RA12 RA13 RA14 RA15 RB0 RB1 RB2 RB3 RB4 RB5 RB6 RB7 RB8 RB9 RB10 RB11 RB12 RB13 RB14 RB15 RC0 RC1 RC2 RC3 RC4 RC5 RC6 RC7 RC8 RC9 RC10 RC11 RC12 RC13 RC14 RC15 TQ0 TQ1 TQ2 TQ3 TQ4 TQ5 TQ6 TQ7 TQ8 SMP_EN RST_EN VCMZ_EN HOLD_EN PRE_EN SUQ PDQ READYQ
.param period=30.5176u

* Rotation, one state a period, 16 periods a turn
vra0 drive_ra0 VSS pulse({dem > 0.5 ? 0 : vdd} {vdd} {(0-16)*period+5n} 2n 2n {1*period-2n} {16*period})
rra0 drive_ra0 RA0 2k
vra1 drive_ra1 VSS pulse(0 {dem > 0.5 ? vdd : 0} {(1-16)*period+5n} 2n 2n {1*period-2n} {16*period})
rra1 drive_ra1 RA1 2k
vra2 drive_ra2 VSS pulse(0 {dem > 0.5 ? vdd : 0} {(2-16)*period+5n} 2n 2n {1*period-2n} {16*period})
rra2 drive_ra2 RA2 2k
vra3 drive_ra3 VSS pulse(0 {dem > 0.5 ? vdd : 0} {(3-16)*period+5n} 2n 2n {1*period-2n} {16*period})
rra3 drive_ra3 RA3 2k
vra4 drive_ra4 VSS pulse(0 {dem > 0.5 ? vdd : 0} {(4-16)*period+5n} 2n 2n {1*period-2n} {16*period})
rra4 drive_ra4 RA4 2k
vra5 drive_ra5 VSS pulse(0 {dem > 0.5 ? vdd : 0} {(5-16)*period+5n} 2n 2n {1*period-2n} {16*period})
rra5 drive_ra5 RA5 2k
vra6 drive_ra6 VSS pulse(0 {dem > 0.5 ? vdd : 0} {(6-16)*period+5n} 2n 2n {1*period-2n} {16*period})
rra6 drive_ra6 RA6 2k
vra7 drive_ra7 VSS pulse(0 {dem > 0.5 ? vdd : 0} {(7-16)*period+5n} 2n 2n {1*period-2n} {16*period})
rra7 drive_ra7 RA7 2k
vra8 drive_ra8 VSS pulse(0 {dem > 0.5 ? vdd : 0} {(8-16)*period+5n} 2n 2n {1*period-2n} {16*period})
rra8 drive_ra8 RA8 2k
vra9 drive_ra9 VSS pulse(0 {dem > 0.5 ? vdd : 0} {(9-16)*period+5n} 2n 2n {1*period-2n} {16*period})
rra9 drive_ra9 RA9 2k
vra10 drive_ra10 VSS pulse(0 {dem > 0.5 ? vdd : 0} {(10-16)*period+5n} 2n 2n {1*period-2n} {16*period})
rra10 drive_ra10 RA10 2k
vra11 drive_ra11 VSS pulse(0 {dem > 0.5 ? vdd : 0} {(11-16)*period+5n} 2n 2n {1*period-2n} {16*period})
rra11 drive_ra11 RA11 2k
vra12 drive_ra12 VSS pulse(0 {dem > 0.5 ? vdd : 0} {(12-16)*period+5n} 2n 2n {1*period-2n} {16*period})
rra12 drive_ra12 RA12 2k
vra13 drive_ra13 VSS pulse(0 {dem > 0.5 ? vdd : 0} {(13-16)*period+5n} 2n 2n {1*period-2n} {16*period})
rra13 drive_ra13 RA13 2k
vra14 drive_ra14 VSS pulse(0 {dem > 0.5 ? vdd : 0} {(14-16)*period+5n} 2n 2n {1*period-2n} {16*period})
rra14 drive_ra14 RA14 2k
vra15 drive_ra15 VSS pulse(0 {dem > 0.5 ? vdd : 0} {(15-16)*period+5n} 2n 2n {1*period-2n} {16*period})
rra15 drive_ra15 RA15 2k
vrb0 drive_rb0 VSS pulse(0 {dem > 0.5 ? vdd : 0} {(6-16)*period+5n} 2n 2n {10*period-2n} {16*period})
rrb0 drive_rb0 RB0 2k
vrb1 drive_rb1 VSS pulse({dem > 0.5 ? 0 : vdd} {vdd} {(7-16)*period+5n} 2n 2n {10*period-2n} {16*period})
rrb1 drive_rb1 RB1 2k
vrb2 drive_rb2 VSS pulse({dem > 0.5 ? 0 : vdd} {vdd} {(8-16)*period+5n} 2n 2n {10*period-2n} {16*period})
rrb2 drive_rb2 RB2 2k
vrb3 drive_rb3 VSS pulse({dem > 0.5 ? 0 : vdd} {vdd} {(9-16)*period+5n} 2n 2n {10*period-2n} {16*period})
rrb3 drive_rb3 RB3 2k
vrb4 drive_rb4 VSS pulse({dem > 0.5 ? 0 : vdd} {vdd} {(10-16)*period+5n} 2n 2n {10*period-2n} {16*period})
rrb4 drive_rb4 RB4 2k
vrb5 drive_rb5 VSS pulse({dem > 0.5 ? 0 : vdd} {vdd} {(11-16)*period+5n} 2n 2n {10*period-2n} {16*period})
rrb5 drive_rb5 RB5 2k
vrb6 drive_rb6 VSS pulse({dem > 0.5 ? 0 : vdd} {vdd} {(12-16)*period+5n} 2n 2n {10*period-2n} {16*period})
rrb6 drive_rb6 RB6 2k
vrb7 drive_rb7 VSS pulse({dem > 0.5 ? 0 : vdd} {vdd} {(13-16)*period+5n} 2n 2n {10*period-2n} {16*period})
rrb7 drive_rb7 RB7 2k
vrb8 drive_rb8 VSS pulse({dem > 0.5 ? 0 : vdd} {vdd} {(14-16)*period+5n} 2n 2n {10*period-2n} {16*period})
rrb8 drive_rb8 RB8 2k
vrb9 drive_rb9 VSS pulse({dem > 0.5 ? 0 : vdd} {vdd} {(15-16)*period+5n} 2n 2n {10*period-2n} {16*period})
rrb9 drive_rb9 RB9 2k
vrb10 drive_rb10 VSS pulse({dem > 0.5 ? 0 : vdd} {vdd} {(0-16)*period+5n} 2n 2n {10*period-2n} {16*period})
rrb10 drive_rb10 RB10 2k
vrb11 drive_rb11 VSS pulse(0 {dem > 0.5 ? vdd : 0} {(1-16)*period+5n} 2n 2n {10*period-2n} {16*period})
rrb11 drive_rb11 RB11 2k
vrb12 drive_rb12 VSS pulse(0 {dem > 0.5 ? vdd : 0} {(2-16)*period+5n} 2n 2n {10*period-2n} {16*period})
rrb12 drive_rb12 RB12 2k
vrb13 drive_rb13 VSS pulse(0 {dem > 0.5 ? vdd : 0} {(3-16)*period+5n} 2n 2n {10*period-2n} {16*period})
rrb13 drive_rb13 RB13 2k
vrb14 drive_rb14 VSS pulse(0 {dem > 0.5 ? vdd : 0} {(4-16)*period+5n} 2n 2n {10*period-2n} {16*period})
rrb14 drive_rb14 RB14 2k
vrb15 drive_rb15 VSS pulse(0 {dem > 0.5 ? vdd : 0} {(5-16)*period+5n} 2n 2n {10*period-2n} {16*period})
rrb15 drive_rb15 RB15 2k
vrc0 drive_rc0 VSS pulse(0 {dem > 0.5 ? vdd : 0} {(1-16)*period+5n} 2n 2n {5*period-2n} {16*period})
rrc0 drive_rc0 RC0 2k
vrc1 drive_rc1 VSS pulse(0 {dem > 0.5 ? vdd : 0} {(2-16)*period+5n} 2n 2n {5*period-2n} {16*period})
rrc1 drive_rc1 RC1 2k
vrc2 drive_rc2 VSS pulse(0 {dem > 0.5 ? vdd : 0} {(3-16)*period+5n} 2n 2n {5*period-2n} {16*period})
rrc2 drive_rc2 RC2 2k
vrc3 drive_rc3 VSS pulse(0 {dem > 0.5 ? vdd : 0} {(4-16)*period+5n} 2n 2n {5*period-2n} {16*period})
rrc3 drive_rc3 RC3 2k
vrc4 drive_rc4 VSS pulse(0 {dem > 0.5 ? vdd : 0} {(5-16)*period+5n} 2n 2n {5*period-2n} {16*period})
rrc4 drive_rc4 RC4 2k
vrc5 drive_rc5 VSS pulse(0 {dem > 0.5 ? vdd : 0} {(6-16)*period+5n} 2n 2n {5*period-2n} {16*period})
rrc5 drive_rc5 RC5 2k
vrc6 drive_rc6 VSS pulse(0 {dem > 0.5 ? vdd : 0} {(7-16)*period+5n} 2n 2n {5*period-2n} {16*period})
rrc6 drive_rc6 RC6 2k
vrc7 drive_rc7 VSS pulse(0 {dem > 0.5 ? vdd : 0} {(8-16)*period+5n} 2n 2n {5*period-2n} {16*period})
rrc7 drive_rc7 RC7 2k
vrc8 drive_rc8 VSS pulse(0 {dem > 0.5 ? vdd : 0} {(9-16)*period+5n} 2n 2n {5*period-2n} {16*period})
rrc8 drive_rc8 RC8 2k
vrc9 drive_rc9 VSS pulse(0 {dem > 0.5 ? vdd : 0} {(10-16)*period+5n} 2n 2n {5*period-2n} {16*period})
rrc9 drive_rc9 RC9 2k
vrc10 drive_rc10 VSS pulse(0 {dem > 0.5 ? vdd : 0} {(11-16)*period+5n} 2n 2n {5*period-2n} {16*period})
rrc10 drive_rc10 RC10 2k
vrc11 drive_rc11 VSS pulse({dem > 0.5 ? 0 : vdd} {vdd} {(12-16)*period+5n} 2n 2n {5*period-2n} {16*period})
rrc11 drive_rc11 RC11 2k
vrc12 drive_rc12 VSS pulse({dem > 0.5 ? 0 : vdd} {vdd} {(13-16)*period+5n} 2n 2n {5*period-2n} {16*period})
rrc12 drive_rc12 RC12 2k
vrc13 drive_rc13 VSS pulse({dem > 0.5 ? 0 : vdd} {vdd} {(14-16)*period+5n} 2n 2n {5*period-2n} {16*period})
rrc13 drive_rc13 RC13 2k
vrc14 drive_rc14 VSS pulse({dem > 0.5 ? 0 : vdd} {vdd} {(15-16)*period+5n} 2n 2n {5*period-2n} {16*period})
rrc14 drive_rc14 RC14 2k
vrc15 drive_rc15 VSS pulse({dem > 0.5 ? 0 : vdd} {vdd} {(0-16)*period+5n} 2n 2n {5*period-2n} {16*period})
rrc15 drive_rc15 RC15 2k

* One conversion of 18 periods
vrst_en drive_rst_en VSS pwl(0 {vdd} {1*period+5n} {vdd} {1*period+7n} 0)
rrst_en drive_rst_en RST_EN 2k
vsmp_en drive_smp_en VSS pwl(0 {vdd} {16*period+5n} {vdd} {16*period+7n} 0)
rsmp_en drive_smp_en SMP_EN 2k
vvcmz_en drive_vcmz_en VSS pwl(0 0 {16*period+5n} 0 {16*period+7n} {vdd} {18*period+5n} {vdd} {18*period+7n} 0)
rvcmz_en drive_vcmz_en VCMZ_EN 2k
vhold_en drive_hold_en VSS pwl(0 0 {17*period+5n} 0 {17*period+7n} {vdd} {18*period+5n} {vdd} {18*period+7n} 0)
rhold_en drive_hold_en HOLD_EN 2k

* Precharge of OUT
* It ends two periods before the REF step, so the first hold starts from OUT near VCORE
* as after a wake-up.
vpre_en drive_pre_en VSS pwl(0 {vdd} {14*period+5n} {vdd} {14*period+7n} 0)
rpre_en drive_pre_en PRE_EN 2k

* Active, no start-up pulse
rsu SUQ VSS 2k
rpdq PDQ VSS 2k
rready READYQ VSS 2k

* Trim code straight from the pins, which the bench sets before each run
rtq0 TRIM0 TQ0 2k
rtq1 TRIM1 TQ1 2k
rtq2 TRIM2 TQ2 2k
rtq3 TRIM3 TQ3 2k
rtq4 TRIM4 TQ4 2k
rtq5 TRIM5 TQ5 2k
rtq6 TRIM6 TQ6 2k
rtq7 TRIM7 TQ7 2k
rtq8 TRIM8 TQ8 2k
.ends
