* Coeta top level

.subckt coeta VDD VSS CLK RST_N PD DEM_EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 OUT READY
* Sequencer, d_cosim view
xseq VDD VSS CLK RST_N PD DEM_EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 RA0 RA1
+ RA2 RA3 RA4 RA5 RA6 RA7 RA8 RA9 RA10 RA11 RA12 RA13 RA14 RA15 RB0
+ RB1 RB2 RB3 RB4 RB5 RB6 RB7 RB8 RB9 RB10 RB11 RB12 RB13 RB14 RB15
+ RC0 RC1 RC2 RC3 RC4 RC5 RC6 RC7 RC8 RC9 RC10 RC11 RC12 RC13 RC14
+ RC15 TQ0 TQ1 TQ2 TQ3 TQ4 TQ5 TQ6 TQ7 TQ8 SMP_EN RST_EN VCMZ_EN HOLD_EN PRE_EN SUQ PDQ READYQ
+ sequencer

* Line drivers and trim latch
xswdrv VDD VSS PDQ SUQ READYQ RA0 RA1 RA2 RA3 RA4 RA5 RA6 RA7 RA8 RA9 RA10
+ RA11 RA12 RA13 RA14 RA15 RB0 RB1 RB2 RB3 RB4 RB5 RB6 RB7 RB8 RB9
+ RB10 RB11 RB12 RB13 RB14 RB15 RC0 RC1 RC2 RC3 RC4 RC5 RC6 RC7 RC8
+ RC9 RC10 RC11 RC12 RC13 RC14 RC15 TQ0 TQ1 TQ2 TQ3 TQ4 TQ5 TQ6 TQ7 TQ8 LAT LAT_N PDI
+ PDI_N SU READY SA_N0 SA_N1 SA_N2 SA_N3 SA_N4 SA_N5 SA_N6 SA_N7 SA_N8 SA_N9 SA_N10 SA_N11 SA_N12
+ SA_N13 SA_N14 SA_N15 SB_N0 SB_N1 SB_N2 SB_N3 SB_N4 SB_N5 SB_N6 SB_N7 SB_N8 SB_N9 SB_N10 SB_N11
+ SB_N12 SB_N13 SB_N14 SB_N15 SC_N0 SC_N1 SC_N2 SC_N3 SC_N4 SC_N5 SC_N6 SC_N7 SC_N8 SC_N9 SC_N10
+ SC_N11 SC_N12 SC_N13 SC_N14 SC_N15 B0 B1 B2 B3 B4 B5 B6 B7 B8 B0_N B1_N B2_N B3_N B4_N B5_N B6_N
+ B7_N B8_N swdrv

* Phases
xphase VDD VSS CLK PDI SMP_EN RST_EN VCMZ_EN HOLD_EN PRE_EN P1R P1R_N P1L P1L_N P2A P2A_N P2B P2B_N
+ CIRST CIRST_N VZ VZ_N HOLD HOLD_N PRE PRE_N CLR CLR_N LAT LAT_N PDD PDD_N phasegen

* Core
xref VDD VSS PDI PDI_N SU SA_N0 SA_N1 SA_N2 SA_N3 SA_N4 SA_N5 SA_N6 SA_N7 SA_N8 SA_N9 SA_N10 SA_N11
+ SA_N12 SA_N13 SA_N14 SA_N15 SB_N0 SB_N1 SB_N2 SB_N3 SB_N4 SB_N5 SB_N6 SB_N7 SB_N8 SB_N9 SB_N10
+ SB_N11 SB_N12 SB_N13 SB_N14 SB_N15 SC_N0 SC_N1 SC_N2 SC_N3 SC_N4 SC_N5 SC_N6 SC_N7 SC_N8 SC_N9
+ SC_N10 SC_N11 SC_N12 SC_N13 SC_N14 SC_N15 VCORE PGATE refgen

* Bias and VCM, cut one phase delay after the Ci reset closes
xbias VDD VSS PDD PDD_N PGATE NBIAS VCM biasgen

* Integrator OTA
xota VDD VSS PDD PDD_N REF SUM OTAOUT NBIAS ota

* Trim CDAC
xcdac SUM OTAOUT REF B0 B1 B2 B3 B4 B5 B6 B7 B8 B0_N B1_N B2_N B3_N B4_N B5_N B6_N B7_N B8_N VDD VSS
+ cdac

* Integrator switches and capacitors
xint VDD VSS VCORE VCM REF SUM OTAOUT OUT P1R P1R_N P1L P1L_N P2A P2A_N P2B P2B_N CIRST CIRST_N VZ VZ_N
+ HOLD HOLD_N PRE PRE_N CLR CLR_N integrator

* Estimated wire loads
* SUM is kept short, since its parasitic carries VCM into Ci at the REF step.
cw_sum SUM VSS 150f
cw_otaout OTAOUT VSS 300f
cw_vcore VCORE VSS 200f
cw_vcm VCM VSS 200f
cw_ref REF VSS 200f
cw_pgate PGATE VSS 100f
cw_out OUT VSS 100f
.ends
