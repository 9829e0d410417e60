* krelog logic through ngspice d_cosim

* Inputs switch at vdig/2 and outputs swing from ground to vdig, so VSSD must be ground.
.subckt krelog_logic_cosim VDDD VSSD CLK RST_N PD START DP DN Q K1 K2 N2 N5 N6 N7 N8 N9 N13 G3 G5 G7 G8 CODE7
+ CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE READY KGO NGO GO E_LOAD E_HV E_HS E_RA E_RB E_RF E_CWA E_CWB
+ E_CMA E_CMB E_FA E_FB E_FV E_TB7 E_TB6 E_TB5 E_TB4 E_TB3 E_TB2 E_TB1 E_TB0 E_TA6 E_TA5 E_TA4 E_TA3 E_TA2
+ E_TA1 E_TA0 E_BF7 E_BF6 E_BF5 E_BF4 E_BF3 E_BF2 E_BF1 E_BF0 E_BS7 E_BS6 E_BS5 E_BS4 E_BS3 E_BS2 E_BS1 E_BS0
+ E_SAMP E_BOT E_AZ E_OS E_LATCH E_PUMPP E_PUMPN
+ vdig=1.8

* input bridges
Ain
+ [%vd(CLK VSSD) %vd(RST_N VSSD) %vd(PD VSSD) %vd(START VSSD) %vd(DP VSSD) %vd(DN VSSD) %vd(Q VSSD) %vd(K1 VSSD) %vd(K2 VSSD) %vd(N2 VSSD) %vd(N5 VSSD) %vd(N6 VSSD) %vd(N7 VSSD) %vd(N8 VSSD) %vd(N9 VSSD) %vd(N13 VSSD) %vd(G3 VSSD) %vd(G5 VSSD) %vd(G7 VSSD) %vd(G8 VSSD) ]
+ [d_CLK d_RST_N d_PD d_START d_DP d_DN d_Q d_K1 d_K2 d_N2 d_N5 d_N6 d_N7 d_N8 d_N9 d_N13 d_G3 d_G5 d_G7 d_G8 ] logic_in
.model logic_in adc_bridge in_low={vdig/2} in_high={vdig/2} rise_delay=0.1n fall_delay=0.1n

* sequencer and phase decoder, vectors from the top bit of each port
Alogic
+ [d_CLK d_RST_N d_PD d_START d_DP d_DN d_Q d_K1 d_K2 d_N2 d_N5 d_N6 d_N7 d_N8 d_N9 d_N13 d_G3 d_G5 d_G7 d_G8 ]
+
+ [q_CODE7 q_CODE6 q_CODE5 q_CODE4 q_CODE3 q_CODE2 q_CODE1 q_CODE0 q_DONE q_READY q_KGO q_NGO q_GO q_E_LOAD q_E_HV q_E_HS q_E_RA q_E_RB q_E_RF q_E_CWA q_E_CWB q_E_CMA q_E_CMB q_E_FA q_E_FB q_E_FV q_E_TB7 q_E_TB6 q_E_TB5 q_E_TB4 q_E_TB3 q_E_TB2 q_E_TB1 q_E_TB0 q_E_TA6 q_E_TA5 q_E_TA4 q_E_TA3 q_E_TA2 q_E_TA1 q_E_TA0 q_E_BF7 q_E_BF6 q_E_BF5 q_E_BF4 q_E_BF3 q_E_BF2 q_E_BF1 q_E_BF0 q_E_BS7 q_E_BS6 q_E_BS5 q_E_BS4 q_E_BS3 q_E_BS2 q_E_BS1 q_E_BS0 q_E_SAMP q_E_BOT q_E_AZ q_E_OS q_E_LATCH q_E_PUMPP q_E_PUMPN ] logic_model
.model logic_model d_cosim delay=0.1n simulation="ivlng"
+ sim_args=["$ROOT/build/logic/krelog_logic_cosim.vvp"]

* output bridges
Aout
+ [q_CODE7 q_CODE6 q_CODE5 q_CODE4 q_CODE3 q_CODE2 q_CODE1 q_CODE0 q_DONE q_READY q_KGO q_NGO q_GO q_E_LOAD q_E_HV q_E_HS q_E_RA q_E_RB q_E_RF q_E_CWA q_E_CWB q_E_CMA q_E_CMB q_E_FA q_E_FB q_E_FV q_E_TB7 q_E_TB6 q_E_TB5 q_E_TB4 q_E_TB3 q_E_TB2 q_E_TB1 q_E_TB0 q_E_TA6 q_E_TA5 q_E_TA4 q_E_TA3 q_E_TA2 q_E_TA1 q_E_TA0 q_E_BF7 q_E_BF6 q_E_BF5 q_E_BF4 q_E_BF3 q_E_BF2 q_E_BF1 q_E_BF0 q_E_BS7 q_E_BS6 q_E_BS5 q_E_BS4 q_E_BS3 q_E_BS2 q_E_BS1 q_E_BS0 q_E_SAMP q_E_BOT q_E_AZ q_E_OS q_E_LATCH q_E_PUMPP q_E_PUMPN ]
+
+ [CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE READY KGO NGO GO E_LOAD E_HV E_HS E_RA E_RB E_RF E_CWA E_CWB E_CMA E_CMB E_FA E_FB E_FV E_TB7 E_TB6 E_TB5 E_TB4 E_TB3 E_TB2 E_TB1 E_TB0 E_TA6 E_TA5 E_TA4 E_TA3 E_TA2 E_TA1 E_TA0 E_BF7 E_BF6 E_BF5 E_BF4 E_BF3 E_BF2 E_BF1 E_BF0 E_BS7 E_BS6 E_BS5 E_BS4 E_BS3 E_BS2 E_BS1 E_BS0 E_SAMP E_BOT E_AZ E_OS E_LATCH E_PUMPP E_PUMPN ] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdig} out_undef={vdig/2} t_rise=0.3n t_fall=0.3n
.ends krelog_logic_cosim
