* krelog logic through ngspice d_cosim

* Inputs switch at vdig/2 and outputs swing from ground to vdig, so VSSD must be ground.
.subckt krelog_logic_cosim VDDD VSSD CLK RST_N PD START DP DN Q D3 D5_B D6 D7_B D8 D9_B CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1
+ CODE0 DONE READY GO E_LOAD E_HV E_CWA E_CWB E_CMA E_CMB E_FA E_FB E_FV E_TB7 E_TB6 E_TB5 E_TB4 E_TB3 E_TB2
+ E_TB1 E_TB0 E_TA6 E_TA5 E_TA4 E_TA3 E_TA2 E_TA1 E_TA0 E_BF7 E_BF6 E_BF5 E_BF4 E_BF3 E_BF2 E_BF1 E_BF0 E_SAMP
+ E_BOT E_AZ E_OS E_HS_B E_RA_B E_RB_B E_BS7_B E_BS6_B E_BS5_B E_BS4_B E_BS3_B E_BS2_B E_BS1_B E_BS0_B
+ E_LATCH_B PUMP_P PUMP_N
+ vdig=1.8

* input bridges
Ain
+ [%vd(CLK VSSD) %vd(RST_N VSSD) %vd(PD VSSD) %vd(START VSSD) %vd(DP VSSD) %vd(DN VSSD) %vd(Q VSSD) %vd(D3 VSSD) %vd(D5_B VSSD) %vd(D6 VSSD) %vd(D7_B VSSD) %vd(D8 VSSD) %vd(D9_B VSSD) ]
+ [d_CLK d_RST_N d_PD d_START d_DP d_DN d_Q d_D3 d_D5_B d_D6 d_D7_B d_D8 d_D9_B ] logic_in
.model logic_in adc_bridge in_low={vdig/2} in_high={vdig/2} rise_delay=0.1n fall_delay=0.1n

* sequencer and phase decoder, vectors from the top bit of each port
Alogic
+ [d_CLK d_RST_N d_PD d_START d_DP d_DN d_Q d_D3 d_D5_B d_D6 d_D7_B d_D8 d_D9_B ]
+
+ [q_CODE7 q_CODE6 q_CODE5 q_CODE4 q_CODE3 q_CODE2 q_CODE1 q_CODE0 q_DONE q_READY q_GO q_E_LOAD q_E_HV q_E_CWA q_E_CWB q_E_CMA q_E_CMB q_E_FA q_E_FB q_E_FV q_E_TB7 q_E_TB6 q_E_TB5 q_E_TB4 q_E_TB3 q_E_TB2 q_E_TB1 q_E_TB0 q_E_TA6 q_E_TA5 q_E_TA4 q_E_TA3 q_E_TA2 q_E_TA1 q_E_TA0 q_E_BF7 q_E_BF6 q_E_BF5 q_E_BF4 q_E_BF3 q_E_BF2 q_E_BF1 q_E_BF0 q_E_SAMP q_E_BOT q_E_AZ q_E_OS q_E_HS_B q_E_RA_B q_E_RB_B q_E_BS7_B q_E_BS6_B q_E_BS5_B q_E_BS4_B q_E_BS3_B q_E_BS2_B q_E_BS1_B q_E_BS0_B q_E_LATCH_B q_PUMP_P q_PUMP_N ] logic_model
.model logic_model d_cosim delay=0.1n simulation="ivlng"
+ sim_args=["$ROOT/build/logic/krelog_logic_cosim.vvp"]

* output bridges
Aout
+ [q_CODE7 q_CODE6 q_CODE5 q_CODE4 q_CODE3 q_CODE2 q_CODE1 q_CODE0 q_DONE q_READY q_GO q_E_LOAD q_E_HV q_E_CWA q_E_CWB q_E_CMA q_E_CMB q_E_FA q_E_FB q_E_FV q_E_TB7 q_E_TB6 q_E_TB5 q_E_TB4 q_E_TB3 q_E_TB2 q_E_TB1 q_E_TB0 q_E_TA6 q_E_TA5 q_E_TA4 q_E_TA3 q_E_TA2 q_E_TA1 q_E_TA0 q_E_BF7 q_E_BF6 q_E_BF5 q_E_BF4 q_E_BF3 q_E_BF2 q_E_BF1 q_E_BF0 q_E_SAMP q_E_BOT q_E_AZ q_E_OS q_E_HS_B q_E_RA_B q_E_RB_B q_E_BS7_B q_E_BS6_B q_E_BS5_B q_E_BS4_B q_E_BS3_B q_E_BS2_B q_E_BS1_B q_E_BS0_B q_E_LATCH_B q_PUMP_P q_PUMP_N ]
+
+ [CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE READY GO E_LOAD E_HV E_CWA E_CWB E_CMA E_CMB E_FA E_FB E_FV E_TB7 E_TB6 E_TB5 E_TB4 E_TB3 E_TB2 E_TB1 E_TB0 E_TA6 E_TA5 E_TA4 E_TA3 E_TA2 E_TA1 E_TA0 E_BF7 E_BF6 E_BF5 E_BF4 E_BF3 E_BF2 E_BF1 E_BF0 E_SAMP E_BOT E_AZ E_OS E_HS_B E_RA_B E_RB_B E_BS7_B E_BS6_B E_BS5_B E_BS4_B E_BS3_B E_BS2_B E_BS1_B E_BS0_B E_LATCH_B PUMP_P PUMP_N ] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdig} out_undef={vdig/2} t_rise=0.3n t_fall=0.3n
.ends krelog_logic_cosim
