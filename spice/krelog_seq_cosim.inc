* krelog sequencer through ngspice d_cosim

* ports: VDD VSS CLK RST_N PD START DP DN Q CODE7..0 DONE READY SMP LOAD AZ OS FINV FINA FINB COPYA COPYB RSTA RSTB BF7..0 ATA6..0 ATB7..0 LEN
.subckt krelog_seq_cosim VDD VSS CLK RST_N PD START DP DN Q CODE7 CODE6 CODE5 CODE4 CODE3 CODE2
+ CODE1 CODE0 DONE READY SMP LOAD AZ OS FINV FINA FINB COPYA COPYB RSTA RSTB BF7 BF6 BF5
+ BF4 BF3 BF2 BF1 BF0 ATA6 ATA5 ATA4 ATA3 ATA2 ATA1 ATA0 ATB7 ATB6 ATB5 ATB4 ATB3 ATB2 ATB1 ATB0 LEN
+ vdig=1.8

* Input bridges
* Inputs switch at vdig/2 above VSS. Outputs swing from ground to vdig, so VDD only
* names the supply and VSS must be ground.
Ain [%vd(CLK VSS) %vd(RST_N VSS) %vd(PD VSS) %vd(START VSS) %vd(DP VSS) %vd(DN VSS) %vd(Q VSS) ]
+ [d_CLK d_RST_N d_PD d_START d_DP d_DN d_Q ] krelog_seq_in
.model krelog_seq_in adc_bridge in_low={vdig/2} in_high={vdig/2} rise_delay=0.3n fall_delay=0.3n

* Sequencer
* The vectors follow the port lists of krelog_seq_cosim.sv from the top bit down.
Aseq [d_CLK d_RST_N d_PD d_START d_DP d_DN d_Q ]
+ [q_CODE7 q_CODE6 q_CODE5 q_CODE4 q_CODE3 q_CODE2 q_CODE1 q_CODE0 q_DONE q_READY q_SMP q_LOAD q_AZ
+ q_OS q_FINV q_FINA q_FINB q_COPYA q_COPYB q_RSTA q_RSTB q_BF7 q_BF6 q_BF5 q_BF4
+ q_BF3 q_BF2 q_BF1 q_BF0 q_ATA6 q_ATA5 q_ATA4 q_ATA3 q_ATA2 q_ATA1 q_ATA0 q_ATB7 q_ATB6 q_ATB5
+ q_ATB4 q_ATB3 q_ATB2 q_ATB1 q_ATB0 q_LEN ] krelog_seq_logic
.model krelog_seq_logic d_cosim delay=0.1n simulation="ivlng"
+ sim_args=["$ROOT/build/seq/krelog_seq_cosim.vvp"]

* Output bridges
Aout [q_CODE7 q_CODE6 q_CODE5 q_CODE4 q_CODE3 q_CODE2 q_CODE1 q_CODE0 q_DONE q_READY q_SMP q_LOAD
+ q_AZ q_OS q_FINV q_FINA q_FINB q_COPYA q_COPYB q_RSTA q_RSTB q_BF7 q_BF6 q_BF5
+ q_BF4 q_BF3 q_BF2 q_BF1 q_BF0 q_ATA6 q_ATA5 q_ATA4 q_ATA3 q_ATA2 q_ATA1 q_ATA0 q_ATB7 q_ATB6
+ q_ATB5 q_ATB4 q_ATB3 q_ATB2 q_ATB1 q_ATB0 q_LEN ]
+ [CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE READY SMP LOAD AZ OS FINV FINA FINB COPYA
+ COPYB RSTA RSTB BF7 BF6 BF5 BF4 BF3 BF2 BF1 BF0 ATA6 ATA5 ATA4 ATA3 ATA2 ATA1 ATA0
+ ATB7 ATB6 ATB5 ATB4 ATB3 ATB2 ATB1 ATB0 LEN ] krelog_seq_out
.model krelog_seq_out dac_bridge out_low=0 out_high={vdig} out_undef={vdig/2} t_rise=0.3n t_fall=0.3n
.ends krelog_seq_cosim
