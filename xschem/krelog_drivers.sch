v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {krelog switch drivers} -600 -300 0 0 0.6 0.6 {}
C {devices/ipin.sym} -600 0 0 0 {name=p_KGO lab=KGO}
C {devices/ipin.sym} -600 40 0 0 {name=p_NGO lab=NGO}
C {devices/ipin.sym} -600 80 0 0 {name=p_PD lab=PD}
C {devices/ipin.sym} -600 120 0 0 {name=p_GO lab=GO}
C {devices/ipin.sym} -600 160 0 0 {name=p_E_LOAD lab=E_LOAD}
C {devices/ipin.sym} -600 200 0 0 {name=p_E_HV lab=E_HV}
C {devices/ipin.sym} -600 240 0 0 {name=p_E_HS lab=E_HS}
C {devices/ipin.sym} -600 280 0 0 {name=p_E_RA lab=E_RA}
C {devices/ipin.sym} -600 320 0 0 {name=p_E_RB lab=E_RB}
C {devices/ipin.sym} -600 360 0 0 {name=p_E_RF lab=E_RF}
C {devices/ipin.sym} -600 400 0 0 {name=p_E_CWA lab=E_CWA}
C {devices/ipin.sym} -600 440 0 0 {name=p_E_CWB lab=E_CWB}
C {devices/ipin.sym} -600 480 0 0 {name=p_E_CMA lab=E_CMA}
C {devices/ipin.sym} -600 520 0 0 {name=p_E_CMB lab=E_CMB}
C {devices/ipin.sym} -600 560 0 0 {name=p_E_FA lab=E_FA}
C {devices/ipin.sym} -600 600 0 0 {name=p_E_FB lab=E_FB}
C {devices/ipin.sym} -600 640 0 0 {name=p_E_FV lab=E_FV}
C {devices/ipin.sym} -600 680 0 0 {name=p_E_TB7 lab=E_TB7}
C {devices/ipin.sym} -600 720 0 0 {name=p_E_TB6 lab=E_TB6}
C {devices/ipin.sym} -600 760 0 0 {name=p_E_TB5 lab=E_TB5}
C {devices/ipin.sym} -600 800 0 0 {name=p_E_TB4 lab=E_TB4}
C {devices/ipin.sym} -600 840 0 0 {name=p_E_TB3 lab=E_TB3}
C {devices/ipin.sym} -600 880 0 0 {name=p_E_TB2 lab=E_TB2}
C {devices/ipin.sym} -600 920 0 0 {name=p_E_TB1 lab=E_TB1}
C {devices/ipin.sym} -600 960 0 0 {name=p_E_TB0 lab=E_TB0}
C {devices/ipin.sym} -600 1000 0 0 {name=p_E_TA6 lab=E_TA6}
C {devices/ipin.sym} -600 1040 0 0 {name=p_E_TA5 lab=E_TA5}
C {devices/ipin.sym} -600 1080 0 0 {name=p_E_TA4 lab=E_TA4}
C {devices/ipin.sym} -600 1120 0 0 {name=p_E_TA3 lab=E_TA3}
C {devices/ipin.sym} -600 1160 0 0 {name=p_E_TA2 lab=E_TA2}
C {devices/ipin.sym} -600 1200 0 0 {name=p_E_TA1 lab=E_TA1}
C {devices/ipin.sym} -600 1240 0 0 {name=p_E_TA0 lab=E_TA0}
C {devices/ipin.sym} -600 1280 0 0 {name=p_E_BF7 lab=E_BF7}
C {devices/ipin.sym} -600 1320 0 0 {name=p_E_BF6 lab=E_BF6}
C {devices/ipin.sym} -600 1360 0 0 {name=p_E_BF5 lab=E_BF5}
C {devices/ipin.sym} -600 1400 0 0 {name=p_E_BF4 lab=E_BF4}
C {devices/ipin.sym} -600 1440 0 0 {name=p_E_BF3 lab=E_BF3}
C {devices/ipin.sym} -600 1480 0 0 {name=p_E_BF2 lab=E_BF2}
C {devices/ipin.sym} -600 1520 0 0 {name=p_E_BF1 lab=E_BF1}
C {devices/ipin.sym} -600 1560 0 0 {name=p_E_BF0 lab=E_BF0}
C {devices/ipin.sym} -600 1600 0 0 {name=p_E_BS7 lab=E_BS7}
C {devices/ipin.sym} -600 1640 0 0 {name=p_E_BS6 lab=E_BS6}
C {devices/ipin.sym} -600 1680 0 0 {name=p_E_BS5 lab=E_BS5}
C {devices/ipin.sym} -600 1720 0 0 {name=p_E_BS4 lab=E_BS4}
C {devices/ipin.sym} -600 1760 0 0 {name=p_E_BS3 lab=E_BS3}
C {devices/ipin.sym} -600 1800 0 0 {name=p_E_BS2 lab=E_BS2}
C {devices/ipin.sym} -600 1840 0 0 {name=p_E_BS1 lab=E_BS1}
C {devices/ipin.sym} -600 1880 0 0 {name=p_E_BS0 lab=E_BS0}
C {devices/ipin.sym} -600 1920 0 0 {name=p_E_SAMP lab=E_SAMP}
C {devices/ipin.sym} -600 1960 0 0 {name=p_E_BOT lab=E_BOT}
C {devices/ipin.sym} -600 2000 0 0 {name=p_E_AZ lab=E_AZ}
C {devices/ipin.sym} -600 2040 0 0 {name=p_E_OS lab=E_OS}
C {devices/ipin.sym} -600 2080 0 0 {name=p_E_LATCH lab=E_LATCH}
C {devices/ipin.sym} -600 2120 0 0 {name=p_E_PUMPP lab=E_PUMPP}
C {devices/ipin.sym} -600 2160 0 0 {name=p_E_PUMPN lab=E_PUMPN}
C {devices/opin.sym} -600 2200 0 0 {name=p_LA lab=LA}
C {devices/opin.sym} -600 2240 0 0 {name=p_LA_B lab=LA_B}
C {devices/opin.sym} -600 2280 0 0 {name=p_LB lab=LB}
C {devices/opin.sym} -600 2320 0 0 {name=p_LB_B lab=LB_B}
C {devices/opin.sym} -600 2360 0 0 {name=p_RA lab=RA}
C {devices/opin.sym} -600 2400 0 0 {name=p_RB lab=RB}
C {devices/opin.sym} -600 2440 0 0 {name=p_RF lab=RF}
C {devices/opin.sym} -600 2480 0 0 {name=p_CWA lab=CWA}
C {devices/opin.sym} -600 2520 0 0 {name=p_CWA_B lab=CWA_B}
C {devices/opin.sym} -600 2560 0 0 {name=p_CWB lab=CWB}
C {devices/opin.sym} -600 2600 0 0 {name=p_CWB_B lab=CWB_B}
C {devices/opin.sym} -600 2640 0 0 {name=p_CMA lab=CMA}
C {devices/opin.sym} -600 2680 0 0 {name=p_CMA_B lab=CMA_B}
C {devices/opin.sym} -600 2720 0 0 {name=p_CMB lab=CMB}
C {devices/opin.sym} -600 2760 0 0 {name=p_CMB_B lab=CMB_B}
C {devices/opin.sym} -600 2800 0 0 {name=p_FA lab=FA}
C {devices/opin.sym} -600 2840 0 0 {name=p_FA_B lab=FA_B}
C {devices/opin.sym} -600 2880 0 0 {name=p_FB lab=FB}
C {devices/opin.sym} -600 2920 0 0 {name=p_FB_B lab=FB_B}
C {devices/opin.sym} -600 2960 0 0 {name=p_FV lab=FV}
C {devices/opin.sym} -600 3000 0 0 {name=p_FV_B lab=FV_B}
C {devices/opin.sym} -600 3040 0 0 {name=p_HV lab=HV}
C {devices/opin.sym} -600 3080 0 0 {name=p_HV_B lab=HV_B}
C {devices/opin.sym} -600 3120 0 0 {name=p_HS lab=HS}
C {devices/opin.sym} -600 3160 0 0 {name=p_BV7 lab=BV7}
C {devices/opin.sym} -600 3200 0 0 {name=p_BV7_B lab=BV7_B}
C {devices/opin.sym} -600 3240 0 0 {name=p_TB7 lab=TB7}
C {devices/opin.sym} -600 3280 0 0 {name=p_TB6 lab=TB6}
C {devices/opin.sym} -600 3320 0 0 {name=p_TB5 lab=TB5}
C {devices/opin.sym} -600 3360 0 0 {name=p_TB4 lab=TB4}
C {devices/opin.sym} -600 3400 0 0 {name=p_TB3 lab=TB3}
C {devices/opin.sym} -600 3440 0 0 {name=p_TB2 lab=TB2}
C {devices/opin.sym} -600 3480 0 0 {name=p_TB1 lab=TB1}
C {devices/opin.sym} -600 3520 0 0 {name=p_TB0 lab=TB0}
C {devices/opin.sym} -600 3560 0 0 {name=p_TB7_B lab=TB7_B}
C {devices/opin.sym} -600 3600 0 0 {name=p_TB6_B lab=TB6_B}
C {devices/opin.sym} -600 3640 0 0 {name=p_TB5_B lab=TB5_B}
C {devices/opin.sym} -600 3680 0 0 {name=p_TB4_B lab=TB4_B}
C {devices/opin.sym} -600 3720 0 0 {name=p_TB3_B lab=TB3_B}
C {devices/opin.sym} -600 3760 0 0 {name=p_TB2_B lab=TB2_B}
C {devices/opin.sym} -600 3800 0 0 {name=p_TB1_B lab=TB1_B}
C {devices/opin.sym} -600 3840 0 0 {name=p_TB0_B lab=TB0_B}
C {devices/opin.sym} -600 3880 0 0 {name=p_TA6 lab=TA6}
C {devices/opin.sym} -600 3920 0 0 {name=p_TA5 lab=TA5}
C {devices/opin.sym} -600 3960 0 0 {name=p_TA4 lab=TA4}
C {devices/opin.sym} -600 4000 0 0 {name=p_TA3 lab=TA3}
C {devices/opin.sym} -600 4040 0 0 {name=p_TA2 lab=TA2}
C {devices/opin.sym} -600 4080 0 0 {name=p_TA1 lab=TA1}
C {devices/opin.sym} -600 4120 0 0 {name=p_TA0 lab=TA0}
C {devices/opin.sym} -600 4160 0 0 {name=p_TA6_B lab=TA6_B}
C {devices/opin.sym} -600 4200 0 0 {name=p_TA5_B lab=TA5_B}
C {devices/opin.sym} -600 4240 0 0 {name=p_TA4_B lab=TA4_B}
C {devices/opin.sym} -600 4280 0 0 {name=p_TA3_B lab=TA3_B}
C {devices/opin.sym} -600 4320 0 0 {name=p_TA2_B lab=TA2_B}
C {devices/opin.sym} -600 4360 0 0 {name=p_TA1_B lab=TA1_B}
C {devices/opin.sym} -600 4400 0 0 {name=p_TA0_B lab=TA0_B}
C {devices/opin.sym} -600 4440 0 0 {name=p_BF7 lab=BF7}
C {devices/opin.sym} -600 4480 0 0 {name=p_BF6 lab=BF6}
C {devices/opin.sym} -600 4520 0 0 {name=p_BF5 lab=BF5}
C {devices/opin.sym} -600 4560 0 0 {name=p_BF4 lab=BF4}
C {devices/opin.sym} -600 4600 0 0 {name=p_BF3 lab=BF3}
C {devices/opin.sym} -600 4640 0 0 {name=p_BF2 lab=BF2}
C {devices/opin.sym} -600 4680 0 0 {name=p_BF1 lab=BF1}
C {devices/opin.sym} -600 4720 0 0 {name=p_BF0 lab=BF0}
C {devices/opin.sym} -600 4760 0 0 {name=p_BF7_B lab=BF7_B}
C {devices/opin.sym} -600 4800 0 0 {name=p_BF6_B lab=BF6_B}
C {devices/opin.sym} -600 4840 0 0 {name=p_BF5_B lab=BF5_B}
C {devices/opin.sym} -600 4880 0 0 {name=p_BF4_B lab=BF4_B}
C {devices/opin.sym} -600 4920 0 0 {name=p_BF3_B lab=BF3_B}
C {devices/opin.sym} -600 4960 0 0 {name=p_BF2_B lab=BF2_B}
C {devices/opin.sym} -600 5000 0 0 {name=p_BF1_B lab=BF1_B}
C {devices/opin.sym} -600 5040 0 0 {name=p_BF0_B lab=BF0_B}
C {devices/opin.sym} -600 5080 0 0 {name=p_BS7 lab=BS7}
C {devices/opin.sym} -600 5120 0 0 {name=p_BS6 lab=BS6}
C {devices/opin.sym} -600 5160 0 0 {name=p_BS5 lab=BS5}
C {devices/opin.sym} -600 5200 0 0 {name=p_BS4 lab=BS4}
C {devices/opin.sym} -600 5240 0 0 {name=p_BS3 lab=BS3}
C {devices/opin.sym} -600 5280 0 0 {name=p_BS2 lab=BS2}
C {devices/opin.sym} -600 5320 0 0 {name=p_BS1 lab=BS1}
C {devices/opin.sym} -600 5360 0 0 {name=p_BS0 lab=BS0}
C {devices/opin.sym} -600 5400 0 0 {name=p_SAMP lab=SAMP}
C {devices/opin.sym} -600 5440 0 0 {name=p_SAMP_B lab=SAMP_B}
C {devices/opin.sym} -600 5480 0 0 {name=p_BOT lab=BOT}
C {devices/opin.sym} -600 5520 0 0 {name=p_BOT_B lab=BOT_B}
C {devices/opin.sym} -600 5560 0 0 {name=p_AZON lab=AZON}
C {devices/opin.sym} -600 5600 0 0 {name=p_AZON_B lab=AZON_B}
C {devices/opin.sym} -600 5640 0 0 {name=p_OSON lab=OSON}
C {devices/opin.sym} -600 5680 0 0 {name=p_OSON_B lab=OSON_B}
C {devices/opin.sym} -600 5720 0 0 {name=p_LATCH lab=LATCH}
C {devices/opin.sym} -600 5760 0 0 {name=p_CLK_P lab=CLK_P}
C {devices/opin.sym} -600 5800 0 0 {name=p_CLK_N lab=CLK_N}
C {devices/opin.sym} -600 5840 0 0 {name=p_PDA lab=PDA}
C {devices/opin.sym} -600 5880 0 0 {name=p_K1 lab=K1}
C {devices/opin.sym} -600 5920 0 0 {name=p_K2 lab=K2}
C {devices/opin.sym} -600 5960 0 0 {name=p_N2 lab=N2}
C {devices/opin.sym} -600 6000 0 0 {name=p_N5 lab=N5}
C {devices/opin.sym} -600 6040 0 0 {name=p_N6 lab=N6}
C {devices/opin.sym} -600 6080 0 0 {name=p_N7 lab=N7}
C {devices/opin.sym} -600 6120 0 0 {name=p_N8 lab=N8}
C {devices/opin.sym} -600 6160 0 0 {name=p_N9 lab=N9}
C {devices/opin.sym} -600 6200 0 0 {name=p_N13 lab=N13}
C {devices/opin.sym} -600 6240 0 0 {name=p_G3 lab=G3}
C {devices/opin.sym} -600 6280 0 0 {name=p_G5 lab=G5}
C {devices/opin.sym} -600 6320 0 0 {name=p_G7 lab=G7}
C {devices/opin.sym} -600 6360 0 0 {name=p_G8 lab=G8}
C {devices/iopin.sym} -600 6400 0 0 {name=p_VDDD lab=VDDD}
C {devices/iopin.sym} -600 6440 0 0 {name=p_VSSD lab=VSSD}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=xTK1I VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 lab=KGO}
C {devices/lab_pin.sym} 40 0 0 1 {name=l2 lab=TK1_d}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 0 0 0 {name=TK1R L=8.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 30 0 0 {name=l3 lab=TK1_r}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l4 lab=TK1_d}
C {devices/lab_pin.sym} 460 0 0 0 {name=l5 lab=VSSD}
T {1 ns tap} 420 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=TK1C model=cap_mim_m3_1 W=5 L=5 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l6 lab=TK1_r}
C {devices/lab_pin.sym} 960 30 0 0 {name=l7 lab=VSSD}
C {sky130_stdcells/inv_1.sym} 1440 0 0 0 {name=xTK1O VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l8 lab=TK1_r}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l9 lab=K1}
C {sky130_stdcells/inv_1.sym} 1920 0 0 0 {name=xTK2I VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l10 lab=K1}
C {devices/lab_pin.sym} 1960 0 0 1 {name=l11 lab=TK2_d}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 0 0 0 {name=TK2R L=8.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l12 lab=TK2_r}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l13 lab=TK2_d}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l14 lab=VSSD}
T {1 ns tap} 2340 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 0 0 0 {name=TK2C model=cap_mim_m3_1 W=5 L=5 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2880 -30 0 0 {name=l15 lab=TK2_r}
C {devices/lab_pin.sym} 2880 30 0 0 {name=l16 lab=VSSD}
C {sky130_stdcells/inv_1.sym} 3360 0 0 0 {name=xTK2O VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3320 0 0 0 {name=l17 lab=TK2_r}
C {devices/lab_pin.sym} 3400 0 0 1 {name=l18 lab=K2}
C {sky130_stdcells/inv_1.sym} 0 200 0 0 {name=xTN2I VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 200 0 0 {name=l19 lab=NGO}
C {devices/lab_pin.sym} 40 200 0 1 {name=l20 lab=TN2_d}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 200 0 0 {name=TN2R L=17.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 230 0 0 {name=l21 lab=TN2_r}
C {devices/lab_pin.sym} 480 170 0 0 {name=l22 lab=TN2_d}
C {devices/lab_pin.sym} 460 200 0 0 {name=l23 lab=VSSD}
T {2 ns tap} 420 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 200 0 0 {name=TN2C model=cap_mim_m3_1 W=5 L=5 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 960 170 0 0 {name=l24 lab=TN2_r}
C {devices/lab_pin.sym} 960 230 0 0 {name=l25 lab=VSSD}
C {sky130_stdcells/inv_1.sym} 1440 200 0 0 {name=xTN2O VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1400 200 0 0 {name=l26 lab=TN2_r}
C {devices/lab_pin.sym} 1480 200 0 1 {name=l27 lab=N2}
C {sky130_stdcells/inv_1.sym} 1920 200 0 0 {name=xTN5I VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l28 lab=N2}
C {devices/lab_pin.sym} 1960 200 0 1 {name=l29 lab=TN5_d}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 200 0 0 {name=TN5R L=25.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 230 0 0 {name=l30 lab=TN5_r}
C {devices/lab_pin.sym} 2400 170 0 0 {name=l31 lab=TN5_d}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l32 lab=VSSD}
T {3 ns tap} 2340 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 200 0 0 {name=TN5C model=cap_mim_m3_1 W=5 L=5 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2880 170 0 0 {name=l33 lab=TN5_r}
C {devices/lab_pin.sym} 2880 230 0 0 {name=l34 lab=VSSD}
C {sky130_stdcells/inv_1.sym} 3360 200 0 0 {name=xTN5O VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3320 200 0 0 {name=l35 lab=TN5_r}
C {devices/lab_pin.sym} 3400 200 0 1 {name=l36 lab=N5}
C {sky130_stdcells/inv_1.sym} 0 400 0 0 {name=xTN6I VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 400 0 0 {name=l37 lab=N5}
C {devices/lab_pin.sym} 40 400 0 1 {name=l38 lab=TN6_d}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 400 0 0 {name=TN6R L=8.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 430 0 0 {name=l39 lab=TN6_r}
C {devices/lab_pin.sym} 480 370 0 0 {name=l40 lab=TN6_d}
C {devices/lab_pin.sym} 460 400 0 0 {name=l41 lab=VSSD}
T {1 ns tap} 420 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 400 0 0 {name=TN6C model=cap_mim_m3_1 W=5 L=5 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 960 370 0 0 {name=l42 lab=TN6_r}
C {devices/lab_pin.sym} 960 430 0 0 {name=l43 lab=VSSD}
C {sky130_stdcells/inv_1.sym} 1440 400 0 0 {name=xTN6O VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1400 400 0 0 {name=l44 lab=TN6_r}
C {devices/lab_pin.sym} 1480 400 0 1 {name=l45 lab=N6}
C {sky130_stdcells/inv_1.sym} 1920 400 0 0 {name=xTN7I VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l46 lab=N6}
C {devices/lab_pin.sym} 1960 400 0 1 {name=l47 lab=TN7_d}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 400 0 0 {name=TN7R L=8.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 430 0 0 {name=l48 lab=TN7_r}
C {devices/lab_pin.sym} 2400 370 0 0 {name=l49 lab=TN7_d}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l50 lab=VSSD}
T {1 ns tap} 2340 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 400 0 0 {name=TN7C model=cap_mim_m3_1 W=5 L=5 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2880 370 0 0 {name=l51 lab=TN7_r}
C {devices/lab_pin.sym} 2880 430 0 0 {name=l52 lab=VSSD}
C {sky130_stdcells/inv_1.sym} 3360 400 0 0 {name=xTN7O VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3320 400 0 0 {name=l53 lab=TN7_r}
C {devices/lab_pin.sym} 3400 400 0 1 {name=l54 lab=N7}
C {sky130_stdcells/inv_1.sym} 0 600 0 0 {name=xTN8I VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 600 0 0 {name=l55 lab=N7}
C {devices/lab_pin.sym} 40 600 0 1 {name=l56 lab=TN8_d}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 600 0 0 {name=TN8R L=8.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 630 0 0 {name=l57 lab=TN8_r}
C {devices/lab_pin.sym} 480 570 0 0 {name=l58 lab=TN8_d}
C {devices/lab_pin.sym} 460 600 0 0 {name=l59 lab=VSSD}
T {1 ns tap} 420 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 600 0 0 {name=TN8C model=cap_mim_m3_1 W=5 L=5 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 960 570 0 0 {name=l60 lab=TN8_r}
C {devices/lab_pin.sym} 960 630 0 0 {name=l61 lab=VSSD}
C {sky130_stdcells/inv_1.sym} 1440 600 0 0 {name=xTN8O VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1400 600 0 0 {name=l62 lab=TN8_r}
C {devices/lab_pin.sym} 1480 600 0 1 {name=l63 lab=N8}
C {sky130_stdcells/inv_1.sym} 1920 600 0 0 {name=xTN9I VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1880 600 0 0 {name=l64 lab=N8}
C {devices/lab_pin.sym} 1960 600 0 1 {name=l65 lab=TN9_d}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 600 0 0 {name=TN9R L=8.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 630 0 0 {name=l66 lab=TN9_r}
C {devices/lab_pin.sym} 2400 570 0 0 {name=l67 lab=TN9_d}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l68 lab=VSSD}
T {1 ns tap} 2340 645 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 600 0 0 {name=TN9C model=cap_mim_m3_1 W=5 L=5 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2880 570 0 0 {name=l69 lab=TN9_r}
C {devices/lab_pin.sym} 2880 630 0 0 {name=l70 lab=VSSD}
C {sky130_stdcells/inv_1.sym} 3360 600 0 0 {name=xTN9O VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3320 600 0 0 {name=l71 lab=TN9_r}
C {devices/lab_pin.sym} 3400 600 0 1 {name=l72 lab=N9}
C {sky130_stdcells/inv_1.sym} 0 800 0 0 {name=xTN13I VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 800 0 0 {name=l73 lab=N9}
C {devices/lab_pin.sym} 40 800 0 1 {name=l74 lab=TN13_d}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 800 0 0 {name=TN13R L=34.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 830 0 0 {name=l75 lab=TN13_r}
C {devices/lab_pin.sym} 480 770 0 0 {name=l76 lab=TN13_d}
C {devices/lab_pin.sym} 460 800 0 0 {name=l77 lab=VSSD}
T {4 ns tap} 420 845 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 800 0 0 {name=TN13C model=cap_mim_m3_1 W=5 L=5 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 960 770 0 0 {name=l78 lab=TN13_r}
C {devices/lab_pin.sym} 960 830 0 0 {name=l79 lab=VSSD}
C {sky130_stdcells/inv_1.sym} 1440 800 0 0 {name=xTN13O VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1400 800 0 0 {name=l80 lab=TN13_r}
C {devices/lab_pin.sym} 1480 800 0 1 {name=l81 lab=N13}
C {sky130_stdcells/inv_1.sym} 1920 800 0 0 {name=xTG3I VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1880 800 0 0 {name=l82 lab=GO}
C {devices/lab_pin.sym} 1960 800 0 1 {name=l83 lab=TG3_d}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 800 0 0 {name=TG3R L=25.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 830 0 0 {name=l84 lab=TG3_r}
C {devices/lab_pin.sym} 2400 770 0 0 {name=l85 lab=TG3_d}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l86 lab=VSSD}
T {3 ns tap} 2340 845 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 800 0 0 {name=TG3C model=cap_mim_m3_1 W=5 L=5 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2880 770 0 0 {name=l87 lab=TG3_r}
C {devices/lab_pin.sym} 2880 830 0 0 {name=l88 lab=VSSD}
C {sky130_stdcells/inv_1.sym} 3360 800 0 0 {name=xTG3O VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3320 800 0 0 {name=l89 lab=TG3_r}
C {devices/lab_pin.sym} 3400 800 0 1 {name=l90 lab=G3}
C {sky130_stdcells/inv_1.sym} 0 1000 0 0 {name=xTG5I VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 1000 0 0 {name=l91 lab=G3}
C {devices/lab_pin.sym} 40 1000 0 1 {name=l92 lab=TG5_d}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 1000 0 0 {name=TG5R L=17.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 1030 0 0 {name=l93 lab=TG5_r}
C {devices/lab_pin.sym} 480 970 0 0 {name=l94 lab=TG5_d}
C {devices/lab_pin.sym} 460 1000 0 0 {name=l95 lab=VSSD}
T {2 ns tap} 420 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1000 0 0 {name=TG5C model=cap_mim_m3_1 W=5 L=5 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 960 970 0 0 {name=l96 lab=TG5_r}
C {devices/lab_pin.sym} 960 1030 0 0 {name=l97 lab=VSSD}
C {sky130_stdcells/inv_1.sym} 1440 1000 0 0 {name=xTG5O VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1400 1000 0 0 {name=l98 lab=TG5_r}
C {devices/lab_pin.sym} 1480 1000 0 1 {name=l99 lab=G5}
C {sky130_stdcells/inv_1.sym} 1920 1000 0 0 {name=xTG7I VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1880 1000 0 0 {name=l100 lab=G5}
C {devices/lab_pin.sym} 1960 1000 0 1 {name=l101 lab=TG7_d}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 1000 0 0 {name=TG7R L=17.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 1030 0 0 {name=l102 lab=TG7_r}
C {devices/lab_pin.sym} 2400 970 0 0 {name=l103 lab=TG7_d}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l104 lab=VSSD}
T {2 ns tap} 2340 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 1000 0 0 {name=TG7C model=cap_mim_m3_1 W=5 L=5 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2880 970 0 0 {name=l105 lab=TG7_r}
C {devices/lab_pin.sym} 2880 1030 0 0 {name=l106 lab=VSSD}
C {sky130_stdcells/inv_1.sym} 3360 1000 0 0 {name=xTG7O VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3320 1000 0 0 {name=l107 lab=TG7_r}
C {devices/lab_pin.sym} 3400 1000 0 1 {name=l108 lab=G7}
C {sky130_stdcells/inv_1.sym} 0 1200 0 0 {name=xTG8I VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 1200 0 0 {name=l109 lab=G7}
C {devices/lab_pin.sym} 40 1200 0 1 {name=l110 lab=TG8_d}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 1200 0 0 {name=TG8R L=8.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 1230 0 0 {name=l111 lab=TG8_r}
C {devices/lab_pin.sym} 480 1170 0 0 {name=l112 lab=TG8_d}
C {devices/lab_pin.sym} 460 1200 0 0 {name=l113 lab=VSSD}
T {1 ns tap} 420 1245 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1200 0 0 {name=TG8C model=cap_mim_m3_1 W=5 L=5 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 960 1170 0 0 {name=l114 lab=TG8_r}
C {devices/lab_pin.sym} 960 1230 0 0 {name=l115 lab=VSSD}
C {sky130_stdcells/inv_1.sym} 1440 1200 0 0 {name=xTG8O VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1400 1200 0 0 {name=l116 lab=TG8_r}
C {devices/lab_pin.sym} 1480 1200 0 1 {name=l117 lab=G8}
C {sky130_stdcells/inv_1.sym} 1920 1200 0 0 {name=xDLAB VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1880 1200 0 0 {name=l118 lab=E_LOAD}
C {devices/lab_pin.sym} 1960 1200 0 1 {name=l119 lab=LA_B}
C {sky130_stdcells/inv_1.sym} 2400 1200 0 0 {name=xDLA VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2360 1200 0 0 {name=l120 lab=LA_B}
C {devices/lab_pin.sym} 2440 1200 0 1 {name=l121 lab=LA}
C {sky130_stdcells/inv_1.sym} 2880 1200 0 0 {name=xDLBB VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2840 1200 0 0 {name=l122 lab=E_LOAD}
C {devices/lab_pin.sym} 2920 1200 0 1 {name=l123 lab=LB_B}
C {sky130_stdcells/inv_1.sym} 3360 1200 0 0 {name=xDLB VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3320 1200 0 0 {name=l124 lab=LB_B}
C {devices/lab_pin.sym} 3400 1200 0 1 {name=l125 lab=LB}
C {sky130_stdcells/inv_1.sym} 0 1400 0 0 {name=xDHVB VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 1400 0 0 {name=l126 lab=E_HV}
C {devices/lab_pin.sym} 40 1400 0 1 {name=l127 lab=HV_B}
C {sky130_stdcells/inv_1.sym} 480 1400 0 0 {name=xDHV VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 440 1400 0 0 {name=l128 lab=HV_B}
C {devices/lab_pin.sym} 520 1400 0 1 {name=l129 lab=HV}
C {sky130_stdcells/inv_1.sym} 960 1400 0 0 {name=xDBV7B VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 920 1400 0 0 {name=l130 lab=E_HV}
C {devices/lab_pin.sym} 1000 1400 0 1 {name=l131 lab=BV7_B}
C {sky130_stdcells/inv_1.sym} 1440 1400 0 0 {name=xDBV7 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1400 1400 0 0 {name=l132 lab=BV7_B}
C {devices/lab_pin.sym} 1480 1400 0 1 {name=l133 lab=BV7}
C {sky130_stdcells/inv_1.sym} 1920 1400 0 0 {name=xDFAB VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1880 1400 0 0 {name=l134 lab=E_FA}
C {devices/lab_pin.sym} 1960 1400 0 1 {name=l135 lab=FA_B}
C {sky130_stdcells/inv_1.sym} 2400 1400 0 0 {name=xDFA VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2360 1400 0 0 {name=l136 lab=FA_B}
C {devices/lab_pin.sym} 2440 1400 0 1 {name=l137 lab=FA}
C {sky130_stdcells/inv_1.sym} 2880 1400 0 0 {name=xDFBB VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2840 1400 0 0 {name=l138 lab=E_FB}
C {devices/lab_pin.sym} 2920 1400 0 1 {name=l139 lab=FB_B}
C {sky130_stdcells/inv_1.sym} 3360 1400 0 0 {name=xDFB VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3320 1400 0 0 {name=l140 lab=FB_B}
C {devices/lab_pin.sym} 3400 1400 0 1 {name=l141 lab=FB}
C {sky130_stdcells/inv_1.sym} 0 1600 0 0 {name=xDFVB VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 1600 0 0 {name=l142 lab=E_FV}
C {devices/lab_pin.sym} 40 1600 0 1 {name=l143 lab=FV_B}
C {sky130_stdcells/inv_1.sym} 480 1600 0 0 {name=xDFV VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 440 1600 0 0 {name=l144 lab=FV_B}
C {devices/lab_pin.sym} 520 1600 0 1 {name=l145 lab=FV}
C {sky130_stdcells/inv_1.sym} 960 1600 0 0 {name=xDCMAB VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 920 1600 0 0 {name=l146 lab=E_CMA}
C {devices/lab_pin.sym} 1000 1600 0 1 {name=l147 lab=CMA_B}
C {sky130_stdcells/inv_1.sym} 1440 1600 0 0 {name=xDCMA VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1400 1600 0 0 {name=l148 lab=CMA_B}
C {devices/lab_pin.sym} 1480 1600 0 1 {name=l149 lab=CMA}
C {sky130_stdcells/inv_1.sym} 1920 1600 0 0 {name=xDCMBB VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1880 1600 0 0 {name=l150 lab=E_CMB}
C {devices/lab_pin.sym} 1960 1600 0 1 {name=l151 lab=CMB_B}
C {sky130_stdcells/inv_1.sym} 2400 1600 0 0 {name=xDCMB VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2360 1600 0 0 {name=l152 lab=CMB_B}
C {devices/lab_pin.sym} 2440 1600 0 1 {name=l153 lab=CMB}
C {sky130_stdcells/inv_1.sym} 2880 1600 0 0 {name=xDSAMPB VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2840 1600 0 0 {name=l154 lab=E_SAMP}
C {devices/lab_pin.sym} 2920 1600 0 1 {name=l155 lab=SAMP_B}
C {sky130_stdcells/inv_1.sym} 3360 1600 0 0 {name=xDSAMP VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3320 1600 0 0 {name=l156 lab=SAMP_B}
C {devices/lab_pin.sym} 3400 1600 0 1 {name=l157 lab=SAMP}
C {sky130_stdcells/inv_1.sym} 0 1800 0 0 {name=xDBOTB VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 1800 0 0 {name=l158 lab=E_BOT}
C {devices/lab_pin.sym} 40 1800 0 1 {name=l159 lab=BOT_B}
C {sky130_stdcells/inv_1.sym} 480 1800 0 0 {name=xDBOT VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 440 1800 0 0 {name=l160 lab=BOT_B}
C {devices/lab_pin.sym} 520 1800 0 1 {name=l161 lab=BOT}
C {sky130_stdcells/inv_1.sym} 960 1800 0 0 {name=xDAZONB VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 920 1800 0 0 {name=l162 lab=E_AZ}
C {devices/lab_pin.sym} 1000 1800 0 1 {name=l163 lab=AZON_B}
C {sky130_stdcells/inv_1.sym} 1440 1800 0 0 {name=xDAZON VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1400 1800 0 0 {name=l164 lab=AZON_B}
C {devices/lab_pin.sym} 1480 1800 0 1 {name=l165 lab=AZON}
C {sky130_stdcells/inv_1.sym} 1920 1800 0 0 {name=xDOSONB VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1880 1800 0 0 {name=l166 lab=E_OS}
C {devices/lab_pin.sym} 1960 1800 0 1 {name=l167 lab=OSON_B}
C {sky130_stdcells/inv_1.sym} 2400 1800 0 0 {name=xDOSON VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2360 1800 0 0 {name=l168 lab=OSON_B}
C {devices/lab_pin.sym} 2440 1800 0 1 {name=l169 lab=OSON}
C {sky130_stdcells/inv_4.sym} 2880 1800 0 0 {name=xDCWAB VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2840 1800 0 0 {name=l170 lab=E_CWA}
C {devices/lab_pin.sym} 2920 1800 0 1 {name=l171 lab=CWA_B}
C {sky130_stdcells/inv_4.sym} 3360 1800 0 0 {name=xDCWA VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3320 1800 0 0 {name=l172 lab=CWA_B}
C {devices/lab_pin.sym} 3400 1800 0 1 {name=l173 lab=CWA}
C {sky130_stdcells/inv_4.sym} 0 2000 0 0 {name=xDCWBB VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 2000 0 0 {name=l174 lab=E_CWB}
C {devices/lab_pin.sym} 40 2000 0 1 {name=l175 lab=CWB_B}
C {sky130_stdcells/inv_4.sym} 480 2000 0 0 {name=xDCWB VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 440 2000 0 0 {name=l176 lab=CWB_B}
C {devices/lab_pin.sym} 520 2000 0 1 {name=l177 lab=CWB}
C {sky130_stdcells/inv_1.sym} 960 2000 0 0 {name=xDTB7B VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 920 2000 0 0 {name=l178 lab=E_TB7}
C {devices/lab_pin.sym} 1000 2000 0 1 {name=l179 lab=TB7_B}
C {sky130_stdcells/inv_1.sym} 1440 2000 0 0 {name=xDTB7 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1400 2000 0 0 {name=l180 lab=TB7_B}
C {devices/lab_pin.sym} 1480 2000 0 1 {name=l181 lab=TB7}
C {sky130_stdcells/inv_1.sym} 1920 2000 0 0 {name=xDBF7B VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1880 2000 0 0 {name=l182 lab=E_BF7}
C {devices/lab_pin.sym} 1960 2000 0 1 {name=l183 lab=BF7_B}
C {sky130_stdcells/inv_1.sym} 2400 2000 0 0 {name=xDBF7 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2360 2000 0 0 {name=l184 lab=BF7_B}
C {devices/lab_pin.sym} 2440 2000 0 1 {name=l185 lab=BF7}
C {sky130_stdcells/inv_1.sym} 2880 2000 0 0 {name=xDTB6B VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2840 2000 0 0 {name=l186 lab=E_TB6}
C {devices/lab_pin.sym} 2920 2000 0 1 {name=l187 lab=TB6_B}
C {sky130_stdcells/inv_1.sym} 3360 2000 0 0 {name=xDTB6 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3320 2000 0 0 {name=l188 lab=TB6_B}
C {devices/lab_pin.sym} 3400 2000 0 1 {name=l189 lab=TB6}
C {sky130_stdcells/inv_1.sym} 0 2200 0 0 {name=xDTA6B VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 2200 0 0 {name=l190 lab=E_TA6}
C {devices/lab_pin.sym} 40 2200 0 1 {name=l191 lab=TA6_B}
C {sky130_stdcells/inv_1.sym} 480 2200 0 0 {name=xDTA6 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 440 2200 0 0 {name=l192 lab=TA6_B}
C {devices/lab_pin.sym} 520 2200 0 1 {name=l193 lab=TA6}
C {sky130_stdcells/inv_1.sym} 960 2200 0 0 {name=xDBF6B VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 920 2200 0 0 {name=l194 lab=E_BF6}
C {devices/lab_pin.sym} 1000 2200 0 1 {name=l195 lab=BF6_B}
C {sky130_stdcells/inv_1.sym} 1440 2200 0 0 {name=xDBF6 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1400 2200 0 0 {name=l196 lab=BF6_B}
C {devices/lab_pin.sym} 1480 2200 0 1 {name=l197 lab=BF6}
C {sky130_stdcells/inv_1.sym} 1920 2200 0 0 {name=xDTB5B VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1880 2200 0 0 {name=l198 lab=E_TB5}
C {devices/lab_pin.sym} 1960 2200 0 1 {name=l199 lab=TB5_B}
C {sky130_stdcells/inv_1.sym} 2400 2200 0 0 {name=xDTB5 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2360 2200 0 0 {name=l200 lab=TB5_B}
C {devices/lab_pin.sym} 2440 2200 0 1 {name=l201 lab=TB5}
C {sky130_stdcells/inv_1.sym} 2880 2200 0 0 {name=xDTA5B VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2840 2200 0 0 {name=l202 lab=E_TA5}
C {devices/lab_pin.sym} 2920 2200 0 1 {name=l203 lab=TA5_B}
C {sky130_stdcells/inv_1.sym} 3360 2200 0 0 {name=xDTA5 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3320 2200 0 0 {name=l204 lab=TA5_B}
C {devices/lab_pin.sym} 3400 2200 0 1 {name=l205 lab=TA5}
C {sky130_stdcells/inv_1.sym} 0 2400 0 0 {name=xDBF5B VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 2400 0 0 {name=l206 lab=E_BF5}
C {devices/lab_pin.sym} 40 2400 0 1 {name=l207 lab=BF5_B}
C {sky130_stdcells/inv_1.sym} 480 2400 0 0 {name=xDBF5 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 440 2400 0 0 {name=l208 lab=BF5_B}
C {devices/lab_pin.sym} 520 2400 0 1 {name=l209 lab=BF5}
C {sky130_stdcells/inv_1.sym} 960 2400 0 0 {name=xDTB4B VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 920 2400 0 0 {name=l210 lab=E_TB4}
C {devices/lab_pin.sym} 1000 2400 0 1 {name=l211 lab=TB4_B}
C {sky130_stdcells/inv_1.sym} 1440 2400 0 0 {name=xDTB4 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1400 2400 0 0 {name=l212 lab=TB4_B}
C {devices/lab_pin.sym} 1480 2400 0 1 {name=l213 lab=TB4}
C {sky130_stdcells/inv_1.sym} 1920 2400 0 0 {name=xDTA4B VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1880 2400 0 0 {name=l214 lab=E_TA4}
C {devices/lab_pin.sym} 1960 2400 0 1 {name=l215 lab=TA4_B}
C {sky130_stdcells/inv_1.sym} 2400 2400 0 0 {name=xDTA4 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2360 2400 0 0 {name=l216 lab=TA4_B}
C {devices/lab_pin.sym} 2440 2400 0 1 {name=l217 lab=TA4}
C {sky130_stdcells/inv_1.sym} 2880 2400 0 0 {name=xDBF4B VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2840 2400 0 0 {name=l218 lab=E_BF4}
C {devices/lab_pin.sym} 2920 2400 0 1 {name=l219 lab=BF4_B}
C {sky130_stdcells/inv_1.sym} 3360 2400 0 0 {name=xDBF4 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3320 2400 0 0 {name=l220 lab=BF4_B}
C {devices/lab_pin.sym} 3400 2400 0 1 {name=l221 lab=BF4}
C {sky130_stdcells/inv_1.sym} 0 2600 0 0 {name=xDTB3B VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 2600 0 0 {name=l222 lab=E_TB3}
C {devices/lab_pin.sym} 40 2600 0 1 {name=l223 lab=TB3_B}
C {sky130_stdcells/inv_1.sym} 480 2600 0 0 {name=xDTB3 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 440 2600 0 0 {name=l224 lab=TB3_B}
C {devices/lab_pin.sym} 520 2600 0 1 {name=l225 lab=TB3}
C {sky130_stdcells/inv_1.sym} 960 2600 0 0 {name=xDTA3B VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 920 2600 0 0 {name=l226 lab=E_TA3}
C {devices/lab_pin.sym} 1000 2600 0 1 {name=l227 lab=TA3_B}
C {sky130_stdcells/inv_1.sym} 1440 2600 0 0 {name=xDTA3 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1400 2600 0 0 {name=l228 lab=TA3_B}
C {devices/lab_pin.sym} 1480 2600 0 1 {name=l229 lab=TA3}
C {sky130_stdcells/inv_1.sym} 1920 2600 0 0 {name=xDBF3B VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1880 2600 0 0 {name=l230 lab=E_BF3}
C {devices/lab_pin.sym} 1960 2600 0 1 {name=l231 lab=BF3_B}
C {sky130_stdcells/inv_1.sym} 2400 2600 0 0 {name=xDBF3 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2360 2600 0 0 {name=l232 lab=BF3_B}
C {devices/lab_pin.sym} 2440 2600 0 1 {name=l233 lab=BF3}
C {sky130_stdcells/inv_1.sym} 2880 2600 0 0 {name=xDTB2B VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2840 2600 0 0 {name=l234 lab=E_TB2}
C {devices/lab_pin.sym} 2920 2600 0 1 {name=l235 lab=TB2_B}
C {sky130_stdcells/inv_1.sym} 3360 2600 0 0 {name=xDTB2 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3320 2600 0 0 {name=l236 lab=TB2_B}
C {devices/lab_pin.sym} 3400 2600 0 1 {name=l237 lab=TB2}
C {sky130_stdcells/inv_1.sym} 0 2800 0 0 {name=xDTA2B VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 2800 0 0 {name=l238 lab=E_TA2}
C {devices/lab_pin.sym} 40 2800 0 1 {name=l239 lab=TA2_B}
C {sky130_stdcells/inv_1.sym} 480 2800 0 0 {name=xDTA2 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 440 2800 0 0 {name=l240 lab=TA2_B}
C {devices/lab_pin.sym} 520 2800 0 1 {name=l241 lab=TA2}
C {sky130_stdcells/inv_1.sym} 960 2800 0 0 {name=xDBF2B VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 920 2800 0 0 {name=l242 lab=E_BF2}
C {devices/lab_pin.sym} 1000 2800 0 1 {name=l243 lab=BF2_B}
C {sky130_stdcells/inv_1.sym} 1440 2800 0 0 {name=xDBF2 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1400 2800 0 0 {name=l244 lab=BF2_B}
C {devices/lab_pin.sym} 1480 2800 0 1 {name=l245 lab=BF2}
C {sky130_stdcells/inv_1.sym} 1920 2800 0 0 {name=xDTB1B VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1880 2800 0 0 {name=l246 lab=E_TB1}
C {devices/lab_pin.sym} 1960 2800 0 1 {name=l247 lab=TB1_B}
C {sky130_stdcells/inv_1.sym} 2400 2800 0 0 {name=xDTB1 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2360 2800 0 0 {name=l248 lab=TB1_B}
C {devices/lab_pin.sym} 2440 2800 0 1 {name=l249 lab=TB1}
C {sky130_stdcells/inv_1.sym} 2880 2800 0 0 {name=xDTA1B VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2840 2800 0 0 {name=l250 lab=E_TA1}
C {devices/lab_pin.sym} 2920 2800 0 1 {name=l251 lab=TA1_B}
C {sky130_stdcells/inv_1.sym} 3360 2800 0 0 {name=xDTA1 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3320 2800 0 0 {name=l252 lab=TA1_B}
C {devices/lab_pin.sym} 3400 2800 0 1 {name=l253 lab=TA1}
C {sky130_stdcells/inv_1.sym} 0 3000 0 0 {name=xDBF1B VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 3000 0 0 {name=l254 lab=E_BF1}
C {devices/lab_pin.sym} 40 3000 0 1 {name=l255 lab=BF1_B}
C {sky130_stdcells/inv_1.sym} 480 3000 0 0 {name=xDBF1 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 440 3000 0 0 {name=l256 lab=BF1_B}
C {devices/lab_pin.sym} 520 3000 0 1 {name=l257 lab=BF1}
C {sky130_stdcells/inv_1.sym} 960 3000 0 0 {name=xDTB0B VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 920 3000 0 0 {name=l258 lab=E_TB0}
C {devices/lab_pin.sym} 1000 3000 0 1 {name=l259 lab=TB0_B}
C {sky130_stdcells/inv_1.sym} 1440 3000 0 0 {name=xDTB0 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1400 3000 0 0 {name=l260 lab=TB0_B}
C {devices/lab_pin.sym} 1480 3000 0 1 {name=l261 lab=TB0}
C {sky130_stdcells/inv_1.sym} 1920 3000 0 0 {name=xDTA0B VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1880 3000 0 0 {name=l262 lab=E_TA0}
C {devices/lab_pin.sym} 1960 3000 0 1 {name=l263 lab=TA0_B}
C {sky130_stdcells/inv_1.sym} 2400 3000 0 0 {name=xDTA0 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2360 3000 0 0 {name=l264 lab=TA0_B}
C {devices/lab_pin.sym} 2440 3000 0 1 {name=l265 lab=TA0}
C {sky130_stdcells/inv_1.sym} 2880 3000 0 0 {name=xDBF0B VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2840 3000 0 0 {name=l266 lab=E_BF0}
C {devices/lab_pin.sym} 2920 3000 0 1 {name=l267 lab=BF0_B}
C {sky130_stdcells/inv_1.sym} 3360 3000 0 0 {name=xDBF0 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3320 3000 0 0 {name=l268 lab=BF0_B}
C {devices/lab_pin.sym} 3400 3000 0 1 {name=l269 lab=BF0}
C {sky130_stdcells/inv_2.sym} 0 3200 0 0 {name=xDRAB VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 3200 0 0 {name=l270 lab=E_RA}
C {devices/lab_pin.sym} 40 3200 0 1 {name=l271 lab=RA_n}
C {sky130_stdcells/inv_2.sym} 480 3200 0 0 {name=xDRA VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 440 3200 0 0 {name=l272 lab=RA_n}
C {devices/lab_pin.sym} 520 3200 0 1 {name=l273 lab=RA}
C {sky130_stdcells/inv_2.sym} 960 3200 0 0 {name=xDRBB VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 920 3200 0 0 {name=l274 lab=E_RB}
C {devices/lab_pin.sym} 1000 3200 0 1 {name=l275 lab=RB_n}
C {sky130_stdcells/inv_2.sym} 1440 3200 0 0 {name=xDRB VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1400 3200 0 0 {name=l276 lab=RB_n}
C {devices/lab_pin.sym} 1480 3200 0 1 {name=l277 lab=RB}
C {sky130_stdcells/inv_2.sym} 1920 3200 0 0 {name=xDRFB VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1880 3200 0 0 {name=l278 lab=E_RF}
C {devices/lab_pin.sym} 1960 3200 0 1 {name=l279 lab=RF_n}
C {sky130_stdcells/inv_2.sym} 2400 3200 0 0 {name=xDRF VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2360 3200 0 0 {name=l280 lab=RF_n}
C {devices/lab_pin.sym} 2440 3200 0 1 {name=l281 lab=RF}
C {sky130_stdcells/inv_1.sym} 2880 3200 0 0 {name=xDHSB VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2840 3200 0 0 {name=l282 lab=E_HS}
C {devices/lab_pin.sym} 2920 3200 0 1 {name=l283 lab=HS_n}
C {sky130_stdcells/inv_1.sym} 3360 3200 0 0 {name=xDHS VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3320 3200 0 0 {name=l284 lab=HS_n}
C {devices/lab_pin.sym} 3400 3200 0 1 {name=l285 lab=HS}
C {sky130_stdcells/inv_1.sym} 0 3400 0 0 {name=xDBS7B VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 3400 0 0 {name=l286 lab=E_BS7}
C {devices/lab_pin.sym} 40 3400 0 1 {name=l287 lab=BS7_n}
C {sky130_stdcells/inv_1.sym} 480 3400 0 0 {name=xDBS7 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 440 3400 0 0 {name=l288 lab=BS7_n}
C {devices/lab_pin.sym} 520 3400 0 1 {name=l289 lab=BS7}
C {sky130_stdcells/inv_1.sym} 960 3400 0 0 {name=xDBS6B VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 920 3400 0 0 {name=l290 lab=E_BS6}
C {devices/lab_pin.sym} 1000 3400 0 1 {name=l291 lab=BS6_n}
C {sky130_stdcells/inv_1.sym} 1440 3400 0 0 {name=xDBS6 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1400 3400 0 0 {name=l292 lab=BS6_n}
C {devices/lab_pin.sym} 1480 3400 0 1 {name=l293 lab=BS6}
C {sky130_stdcells/inv_1.sym} 1920 3400 0 0 {name=xDBS5B VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1880 3400 0 0 {name=l294 lab=E_BS5}
C {devices/lab_pin.sym} 1960 3400 0 1 {name=l295 lab=BS5_n}
C {sky130_stdcells/inv_1.sym} 2400 3400 0 0 {name=xDBS5 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2360 3400 0 0 {name=l296 lab=BS5_n}
C {devices/lab_pin.sym} 2440 3400 0 1 {name=l297 lab=BS5}
C {sky130_stdcells/inv_1.sym} 2880 3400 0 0 {name=xDBS4B VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2840 3400 0 0 {name=l298 lab=E_BS4}
C {devices/lab_pin.sym} 2920 3400 0 1 {name=l299 lab=BS4_n}
C {sky130_stdcells/inv_1.sym} 3360 3400 0 0 {name=xDBS4 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3320 3400 0 0 {name=l300 lab=BS4_n}
C {devices/lab_pin.sym} 3400 3400 0 1 {name=l301 lab=BS4}
C {sky130_stdcells/inv_1.sym} 0 3600 0 0 {name=xDBS3B VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 3600 0 0 {name=l302 lab=E_BS3}
C {devices/lab_pin.sym} 40 3600 0 1 {name=l303 lab=BS3_n}
C {sky130_stdcells/inv_1.sym} 480 3600 0 0 {name=xDBS3 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 440 3600 0 0 {name=l304 lab=BS3_n}
C {devices/lab_pin.sym} 520 3600 0 1 {name=l305 lab=BS3}
C {sky130_stdcells/inv_1.sym} 960 3600 0 0 {name=xDBS2B VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 920 3600 0 0 {name=l306 lab=E_BS2}
C {devices/lab_pin.sym} 1000 3600 0 1 {name=l307 lab=BS2_n}
C {sky130_stdcells/inv_1.sym} 1440 3600 0 0 {name=xDBS2 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1400 3600 0 0 {name=l308 lab=BS2_n}
C {devices/lab_pin.sym} 1480 3600 0 1 {name=l309 lab=BS2}
C {sky130_stdcells/inv_1.sym} 1920 3600 0 0 {name=xDBS1B VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1880 3600 0 0 {name=l310 lab=E_BS1}
C {devices/lab_pin.sym} 1960 3600 0 1 {name=l311 lab=BS1_n}
C {sky130_stdcells/inv_1.sym} 2400 3600 0 0 {name=xDBS1 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2360 3600 0 0 {name=l312 lab=BS1_n}
C {devices/lab_pin.sym} 2440 3600 0 1 {name=l313 lab=BS1}
C {sky130_stdcells/inv_1.sym} 2880 3600 0 0 {name=xDBS0B VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2840 3600 0 0 {name=l314 lab=E_BS0}
C {devices/lab_pin.sym} 2920 3600 0 1 {name=l315 lab=BS0_n}
C {sky130_stdcells/inv_1.sym} 3360 3600 0 0 {name=xDBS0 VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3320 3600 0 0 {name=l316 lab=BS0_n}
C {devices/lab_pin.sym} 3400 3600 0 1 {name=l317 lab=BS0}
C {sky130_stdcells/buf_2.sym} 0 3800 0 0 {name=xBLATCH VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 3800 0 0 {name=l318 lab=E_LATCH}
C {devices/lab_pin.sym} 40 3800 0 1 {name=l319 lab=LATCH}
C {sky130_stdcells/buf_2.sym} 480 3800 0 0 {name=xBCLKP VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 440 3800 0 0 {name=l320 lab=E_PUMPP}
C {devices/lab_pin.sym} 520 3800 0 1 {name=l321 lab=CLK_P}
C {sky130_stdcells/buf_2.sym} 960 3800 0 0 {name=xBCLKN VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 920 3800 0 0 {name=l322 lab=E_PUMPN}
C {devices/lab_pin.sym} 1000 3800 0 1 {name=l323 lab=CLK_N}
C {sky130_stdcells/buf_2.sym} 1440 3800 0 0 {name=xBPDA VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1400 3800 0 0 {name=l324 lab=PD}
C {devices/lab_pin.sym} 1480 3800 0 1 {name=l325 lab=PDA}
