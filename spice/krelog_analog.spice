* krelog analog top

.subckt krelog_analog VIN VREF GO PD E_LOAD E_HV E_CWA E_CWB E_CMA E_CMB E_FA E_FB E_FV E_TB7 E_TB6 E_TB5 E_TB4 E_TB3 E_TB2 E_TB1
+ E_TB0 E_TA6 E_TA5 E_TA4 E_TA3 E_TA2 E_TA1 E_TA0 E_BF7 E_BF6 E_BF5 E_BF4 E_BF3 E_BF2 E_BF1 E_BF0 E_SAMP E_BOT
+ E_AZ E_OS E_HS_B E_RA_B E_RB_B E_BS7_B E_BS6_B E_BS5_B E_BS4_B E_BS3_B E_BS2_B E_BS1_B E_BS0_B
+ E_LATCH_B PUMP_P PUMP_N D3 D5_B D6 D7_B D8 D9_B DP DN Q VDDA VSSA VDDD VSSD

* switch drivers and delay line on the digital supply
Xdrivers GO PD E_LOAD E_HV E_CWA E_CWB E_CMA E_CMB E_FA E_FB E_FV E_TB7 E_TB6 E_TB5 E_TB4 E_TB3 E_TB2 E_TB1 E_TB0 E_TA6
+ E_TA5 E_TA4 E_TA3 E_TA2 E_TA1 E_TA0 E_BF7 E_BF6 E_BF5 E_BF4 E_BF3 E_BF2 E_BF1 E_BF0 E_SAMP E_BOT E_AZ E_OS
+ E_HS_B E_RA_B E_RB_B E_BS7_B E_BS6_B E_BS5_B E_BS4_B E_BS3_B E_BS2_B E_BS1_B E_BS0_B E_LATCH_B L L_B HV
+ HV_B CWA CWA_B CWB CWB_B CMA CMA_B CMB CMB_B FA FA_B FB FB_B FV FV_B TB7 TB6 TB5 TB4 TB3 TB2 TB1 TB0 TB7_B
+ TB6_B TB5_B TB4_B TB3_B TB2_B TB1_B TB0_B TA6 TA5 TA4 TA3 TA2 TA1 TA0 TA6_B TA5_B TA4_B TA3_B TA2_B TA1_B
+ TA0_B BF7 BF6 BF5 BF4 BF3 BF2 BF1 BF0 BF7_B BF6_B BF5_B BF4_B BF3_B BF2_B BF1_B BF0_B SAMP SAMP_B BOT BOT_B
+ AZON AZON_B OSON OSON_B HS RA RB BS7 BS6 BS5 BS4 BS3 BS2 BS1 BS0 LATCH PDA D3 D5_B D6 D7_B D8 D9_B VDDD
+ VSSD krelog_drivers

* recurrent cell
Xcell VREF VS F FIN L L_B RA RB CWA CWA_B CWB CWB_B CMA CMA_B CMB CMB_B FA FA_B FB FB_B FV FV_B HV HV_B HS TB7
+ TB6 TB5 TB4 TB3 TB2 TB1 TB0 TB7_B TB6_B TB5_B TB4_B TB3_B TB2_B TB1_B TB0_B TA6 TA5 TA4 TA3 TA2 TA1 TA0 TA6_B
+ TA5_B TA4_B TA3_B TA2_B TA1_B TA0_B BF7 BF6 BF5 BF4 BF3 BF2 BF1 BF0 BF7_B BF6_B BF5_B BF4_B BF3_B BF2_B BF1_B
+ BF0_B BS7 BS6 BS5 BS4 BS3 BS2 BS1 BS0 VDDA VSSA krelog_cell

* sampler, bias, follower and the follower's sinking rail
* The pump's phases toggle at every rising edge of the clock.
Xsampler VIN VS SAMP SAMP_B BOT BOT_B VDDA VSSA krelog_sampler
Xbias VDDA VSSA PDA VBP VBN krelog_bias
Xnegrail PUMP_P PUMP_N PDA VNEG VDDA VSSA krelog_negrail
Xfollower FIN F AZON AZON_B CMA_B CMB_B PDA VBP VBN VNEG VDDA VSSA krelog_follower

* comparator: keep while the candidate on F stays above VS
Xpreamp F VS OUTP OUTN OSON OSON_B CMA_B CMB_B PDA VBP VDDA VSSA krelog_preamp
Xlatch OUTP OUTN LATCH DP DN Q Q_B VDDA VSSA krelog_latch
.ends krelog_analog
