* krelog analog top

.subckt krelog_analog VIN VREF CLK PD P_SMP P_LOAD P_AZ P_OS P_FINV P_FINA P_FINB P_COPYA P_COPYB P_RSTA P_RSTB
+ P_RSTFH P_RSTFL P_LEN P_BF7 P_BF6 P_BF5 P_BF4 P_BF3 P_BF2 P_BF1 P_BF0 P_BS7 P_BS6 P_BS5 P_BS4 P_BS3 P_BS2
+ P_BS1 P_BS0 P_ATA6 P_ATA5 P_ATA4 P_ATA3 P_ATA2 P_ATA1 P_ATA0 P_ATB7 P_ATB6 P_ATB5 P_ATB4 P_ATB3 P_ATB2 P_ATB1
+ P_ATB0 DP DN Q VDDA VSSA VDDD VSSD

* switch drivers on the digital supply
Xdrivers CLK PD P_SMP P_LOAD P_AZ P_OS P_FINV P_FINA P_FINB P_COPYA P_COPYB P_RSTA P_RSTB P_RSTFH P_RSTFL P_LEN
+ P_BF7 P_BF6 P_BF5 P_BF4 P_BF3 P_BF2 P_BF1 P_BF0 P_BS7 P_BS6 P_BS5 P_BS4 P_BS3 P_BS2 P_BS1 P_BS0 P_ATA6 P_ATA5
+ P_ATA4 P_ATA3 P_ATA2 P_ATA1 P_ATA0 P_ATB7 P_ATB6 P_ATB5 P_ATB4 P_ATB3 P_ATB2 P_ATB1 P_ATB0 LA LA_B LB LB_B RA
+ RB RF CWA CWA_B CWB CWB_B CMA CMA_B CMB CMB_B FA FA_B FB FB_B FV FV_B HV HV_B HS BV7 BV7_B TB7 TB6 TB5 TB4
+ TB3 TB2 TB1 TB0 TB7_B TB6_B TB5_B TB4_B TB3_B TB2_B TB1_B TB0_B TA6 TA5 TA4 TA3 TA2 TA1 TA0 TA6_B TA5_B TA4_B
+ TA3_B TA2_B TA1_B TA0_B BF7 BF6 BF5 BF4 BF3 BF2 BF1 BF0 BF7_B BF6_B BF5_B BF4_B BF3_B BF2_B BF1_B BF0_B BS7
+ BS6 BS5 BS4 BS3 BS2 BS1 BS0 SAMP SAMP_B BOT BOT_B AZON AZON_B OSON OSON_B LATCH CLK_P CLK_N PDA VDDD VSSD krelog_drivers

* recurrent cell
Xcell VREF VS F FIN LA LA_B LB LB_B RA RB RF CWA CWA_B CWB CWB_B CMA CMA_B CMB CMB_B FA FA_B FB FB_B FV FV_B HV
+ HV_B HS BV7 BV7_B TB7 TB6 TB5 TB4 TB3 TB2 TB1 TB0 TB7_B TB6_B TB5_B TB4_B TB3_B TB2_B TB1_B TB0_B TA6 TA5 TA4
+ TA3 TA2 TA1 TA0 TA6_B TA5_B TA4_B TA3_B TA2_B TA1_B TA0_B BF7 BF6 BF5 BF4 BF3 BF2 BF1 BF0 BF7_B BF6_B BF5_B
+ BF4_B BF3_B BF2_B BF1_B BF0_B BS7 BS6 BS5 BS4 BS3 BS2 BS1 BS0 VDDA VSSA krelog_cell

* sampler, bias, follower, negative rail
Xsampler VIN VS SAMP SAMP_B BOT BOT_B VDDA VSSA krelog_sampler
Xbias VDDA VSSA PDA VBP VBN krelog_bias
Xfollower FIN F AZON AZON_B PDA VBP VBN VNEG VDDA VSSA krelog_follower
Xnegrail CLK_P CLK_N PDA VNEG VDDA VSSA krelog_negrail

* comparator: keep while the candidate on F stays above VS
Xpreamp F VS OUTP OUTN OSON OSON_B PDA VBP VDDA VSSA krelog_preamp
Xlatch OUTP OUTN LATCH DP DN Q Q_B VDDA VSSA krelog_latch
.ends krelog_analog
