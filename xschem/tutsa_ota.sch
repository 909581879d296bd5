v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tutsa_ota} -600 -260 0 0 0.4 0.4 {}
C {devices/ipin.sym} -600 -160 0 0 {name=p_inp lab=inp}
C {devices/ipin.sym} -600 -130 0 0 {name=p_inn lab=inn}
C {devices/ipin.sym} -600 -100 0 0 {name=p_vcmfb lab=vcmfb}
C {devices/ipin.sym} -600 -70 0 0 {name=p_phi1e lab=phi1e}
C {devices/ipin.sym} -600 -40 0 0 {name=p_phi1eb lab=phi1eb}
C {devices/ipin.sym} -600 -10 0 0 {name=p_pd lab=pd}
C {devices/opin.sym} -600 20 0 0 {name=p_outp lab=outp}
C {devices/opin.sym} -600 50 0 0 {name=p_outn lab=outn}
C {devices/iopin.sym} -600 80 0 0 {name=p_ibias lab=ibias}
C {devices/iopin.sym} -600 110 0 0 {name=p_vbcm lab=vbcm}
C {devices/iopin.sym} -600 140 0 0 {name=p_vdda lab=vdda}
C {devices/iopin.sym} -600 170 0 0 {name=p_vssa lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB
w=8u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l_MB_D lab=ibias}
C {devices/lab_pin.sym} -20 0 0 1 {name=l_MB_G lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l_MB_S lab=vssa}
C {devices/lab_pin.sym} 20 0 0 0 {name=l_MB_B lab=vssa}
T {20 uA unit, long for mirror accuracy, wide for low Vdsat} -60 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MBP
w=8u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l_MBP_D lab=legbp}
C {devices/lab_pin.sym} 500 0 0 1 {name=l_MBP_G lab=ibias}
C {devices/lab_pin.sym} 540 30 0 0 {name=l_MBP_S lab=vssa}
C {devices/lab_pin.sym} 540 0 0 0 {name=l_MBP_B lab=vssa}
T {20 uA into the fold-source diode} 460 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MSBP
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l_MSBP_D lab=vbp}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l_MSBP_G lab=pdb}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l_MSBP_S lab=legbp}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l_MSBP_B lab=vssa}
T {opens the leg in power-down because long NMOS devices leak at 85 C} 980 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MPB
w=16u
l=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l_MPB_D lab=vbp}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l_MPB_G lab=vbp}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l_MPB_S lab=vdda}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l_MPB_B lab=vdda}
T {1/8 of the fold sources} 1500 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=MBC
w=4u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l_MBC_D lab=legbc}
C {devices/lab_pin.sym} 2060 0 0 1 {name=l_MBC_G lab=ibias}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l_MBC_S lab=vssa}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l_MBC_B lab=vssa}
T {10 uA} 2020 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MSBC
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l_MSBC_D lab=vcp}
C {devices/lab_pin.sym} -20 300 0 1 {name=l_MSBC_G lab=pdb}
C {devices/lab_pin.sym} 20 330 0 0 {name=l_MSBC_S lab=legbc}
C {devices/lab_pin.sym} 20 300 0 0 {name=l_MSBC_B lab=vssa}
T {opens the leg in power-down} -60 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 300 0 0 {name=MPC
w=1.5u
l=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 330 0 0 {name=l_MPC_D lab=vcp}
C {devices/lab_pin.sym} 500 300 0 1 {name=l_MPC_G lab=vcp}
C {devices/lab_pin.sym} 540 270 0 0 {name=l_MPC_S lab=vdda}
C {devices/lab_pin.sym} 540 300 0 0 {name=l_MPC_B lab=vdda}
T {weak diode sets about 0.2 V across the fold sources} 460 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 300 0 0 {name=MPN
w=8u
l=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 330 0 0 {name=l_MPN_D lab=vcn}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l_MPN_G lab=vbp}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l_MPN_S lab=vdda}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l_MPN_B lab=vdda}
T {10 uA} 980 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 300 0 0 {name=MNC
w=1.25u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 270 0 0 {name=l_MNC_D lab=vcn}
C {devices/lab_pin.sym} 1540 300 0 1 {name=l_MNC_G lab=vcn}
C {devices/lab_pin.sym} 1580 330 0 0 {name=l_MNC_S lab=vssa}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l_MNC_B lab=vssa}
T {weak diode keeps the sinks out of triode} 1500 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 300 0 0 {name=MT
w=8u
l=1u
ng=1
m=10
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l_MT_D lab=tail}
C {devices/lab_pin.sym} 2060 300 0 1 {name=l_MT_G lab=ibias}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l_MT_S lab=vssa}
C {devices/lab_pin.sym} 2100 300 0 0 {name=l_MT_B lab=vssa}
T {200 uA tail, low Vds at ss and -40 C} 2020 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M1P
w=40u
l=0.26u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l_M1P_D lab=foldp}
C {devices/lab_pin.sym} -20 600 0 1 {name=l_M1P_G lab=inp}
C {devices/lab_pin.sym} 20 630 0 0 {name=l_M1P_S lab=tail}
C {devices/lab_pin.sym} 20 600 0 0 {name=l_M1P_B lab=vssa}
T {moderate inversion, gm about 1.8 mS} -60 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=M1N
w=40u
l=0.26u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 570 0 0 {name=l_M1N_D lab=foldn}
C {devices/lab_pin.sym} 500 600 0 1 {name=l_M1N_G lab=inn}
C {devices/lab_pin.sym} 540 630 0 0 {name=l_M1N_S lab=tail}
C {devices/lab_pin.sym} 540 600 0 0 {name=l_M1N_B lab=vssa}
T {matched to M1P} 460 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 600 0 0 {name=M3P
w=16u
l=1u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l_M3P_D lab=foldp}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l_M3P_G lab=vbp}
C {devices/lab_pin.sym} 1060 570 0 0 {name=l_M3P_S lab=vdda}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l_M3P_B lab=vdda}
T {160 uA, 100 input plus 60 cascode, long because its conductance loads the fold node} 980 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 600 0 0 {name=M3N
w=16u
l=1u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l_M3N_D lab=foldn}
C {devices/lab_pin.sym} 1540 600 0 1 {name=l_M3N_G lab=vbp}
C {devices/lab_pin.sym} 1580 570 0 0 {name=l_M3N_S lab=vdda}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l_M3N_B lab=vdda}
T {matched to M3P} 1500 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 600 0 0 {name=M4P
w=40u
l=0.5u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l_M4P_D lab=xp}
C {devices/lab_pin.sym} 2060 600 0 1 {name=l_M4P_G lab=vcp}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l_M4P_S lab=foldp}
C {devices/lab_pin.sym} 2100 600 0 0 {name=l_M4P_B lab=vdda}
T {cascode, long for gain, fold pole still above 400 MHz} 2020 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M4N
w=40u
l=0.5u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l_M4N_D lab=xn}
C {devices/lab_pin.sym} -20 900 0 1 {name=l_M4N_G lab=vcp}
C {devices/lab_pin.sym} 20 870 0 0 {name=l_M4N_S lab=foldn}
C {devices/lab_pin.sym} 20 900 0 0 {name=l_M4N_B lab=vdda}
T {matched to M4P} -60 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 900 0 0 {name=M5P
w=24u
l=0.5u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 870 0 0 {name=l_M5P_D lab=xp}
C {devices/lab_pin.sym} 500 900 0 1 {name=l_M5P_G lab=vcn}
C {devices/lab_pin.sym} 540 930 0 0 {name=l_M5P_S lab=sinkp}
C {devices/lab_pin.sym} 540 900 0 0 {name=l_M5P_B lab=vssa}
T {cascode, wide for a low Vdsat at ss and 85 C} 460 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 900 0 0 {name=M5N
w=24u
l=0.5u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 870 0 0 {name=l_M5N_D lab=xn}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l_M5N_G lab=vcn}
C {devices/lab_pin.sym} 1060 930 0 0 {name=l_M5N_S lab=sinkn}
C {devices/lab_pin.sym} 1060 900 0 0 {name=l_M5N_B lab=vssa}
T {matched to M5P} 980 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 900 0 0 {name=M6P
w=8u
l=1u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 870 0 0 {name=l_M6P_D lab=sinkp}
C {devices/lab_pin.sym} 1540 900 0 1 {name=l_M6P_G lab=ibias}
C {devices/lab_pin.sym} 1580 930 0 0 {name=l_M6P_S lab=foot6p}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l_M6P_B lab=vssa}
T {fixed 40 uA} 1500 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 900 0 0 {name=M6N
w=8u
l=1u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 870 0 0 {name=l_M6N_D lab=sinkn}
C {devices/lab_pin.sym} 2060 900 0 1 {name=l_M6N_G lab=ibias}
C {devices/lab_pin.sym} 2100 930 0 0 {name=l_M6N_S lab=foot6n}
C {devices/lab_pin.sym} 2100 900 0 0 {name=l_M6N_B lab=vssa}
T {fixed 40 uA} 2020 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M6CP
w=4u
l=0.5u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l_M6CP_D lab=sinkp}
C {devices/lab_pin.sym} -20 1200 0 1 {name=l_M6CP_G lab=vcmn}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l_M6CP_S lab=foot6p}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l_M6CP_B lab=vssa}
T {40 uA under common-mode control, short to keep the vcmn pole high} -60 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=M6CN
w=4u
l=0.5u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 1170 0 0 {name=l_M6CN_D lab=sinkn}
C {devices/lab_pin.sym} 500 1200 0 1 {name=l_M6CN_G lab=vcmn}
C {devices/lab_pin.sym} 540 1230 0 0 {name=l_M6CN_S lab=foot6n}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l_M6CN_B lab=vssa}
T {40 uA under common-mode control, short to keep the vcmn pole high} 460 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=MF6P
w=20u
l=0.13u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 1170 0 0 {name=l_MF6P_D lab=foot6p}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l_MF6P_G lab=pdb}
C {devices/lab_pin.sym} 1060 1230 0 0 {name=l_MF6P_S lab=vssa}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l_MF6P_B lab=vssa}
T {drops about 2 mV, and stacks the sinks off in power-down} 980 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1200 0 0 {name=MF6N
w=20u
l=0.13u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 1170 0 0 {name=l_MF6N_D lab=foot6n}
C {devices/lab_pin.sym} 1540 1200 0 1 {name=l_MF6N_G lab=pdb}
C {devices/lab_pin.sym} 1580 1230 0 0 {name=l_MF6N_S lab=vssa}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l_MF6N_B lab=vssa}
T {matched to MF6P} 1500 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 2080 1200 0 0 {name=CW1
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 2080 1170 0 0 {name=l_CW1_c0 lab=foldp}
C {devices/lab_pin.sym} 2080 1230 0 0 {name=l_CW1_c1 lab=vssa}
T {fold node wiring} 2020 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=CW2
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l_CW2_c0 lab=foldn}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l_CW2_c1 lab=vssa}
T {fold node wiring} -60 1560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 520 1500 0 0 {name=CW3
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 520 1470 0 0 {name=l_CW3_c0 lab=xp}
C {devices/lab_pin.sym} 520 1530 0 0 {name=l_CW3_c1 lab=vssa}
T {first-stage output wiring} 460 1560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 1040 1500 0 0 {name=CW4
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 1040 1470 0 0 {name=l_CW4_c0 lab=xn}
C {devices/lab_pin.sym} 1040 1530 0 0 {name=l_CW4_c1 lab=vssa}
T {first-stage output wiring} 980 1560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1500 0 0 {name=MCS
w=8u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 1530 0 0 {name=l_MCS_D lab=cmsrc}
C {devices/lab_pin.sym} 1540 1500 0 1 {name=l_MCS_G lab=pd}
C {devices/lab_pin.sym} 1580 1470 0 0 {name=l_MCS_S lab=vdda}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l_MCS_B lab=vdda}
T {opens in power-down, wide to drop little} 1500 1560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1500 0 0 {name=MCP
w=20u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 1530 0 0 {name=l_MCP_D lab=vcmn}
C {devices/lab_pin.sym} 2060 1500 0 1 {name=l_MCP_G lab=vcmfb}
C {devices/lab_pin.sym} 2100 1470 0 0 {name=l_MCP_S lab=cmsrc}
C {devices/lab_pin.sym} 2100 1500 0 0 {name=l_MCP_B lab=vdda}
T {inverts vcmfb so the loop through two stages is negative} 2020 1560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MCD
w=4u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l_MCD_D lab=vcmn}
C {devices/lab_pin.sym} -20 1800 0 1 {name=l_MCD_G lab=vcmn}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l_MCD_S lab=vssa}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l_MCD_B lab=vssa}
T {20 uA at balance} -60 1860 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1800 0 0 {name=MRS
w=8u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 1830 0 0 {name=l_MRS_D lab=repsrc}
C {devices/lab_pin.sym} 500 1800 0 1 {name=l_MRS_G lab=pd}
C {devices/lab_pin.sym} 540 1770 0 0 {name=l_MRS_S lab=vdda}
C {devices/lab_pin.sym} 540 1800 0 0 {name=l_MRS_B lab=vdda}
T {replica of MCS} 460 1860 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1800 0 0 {name=MRP
w=20u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 1830 0 0 {name=l_MRP_D lab=vbcm}
C {devices/lab_pin.sym} 1020 1800 0 1 {name=l_MRP_G lab=vbcm}
C {devices/lab_pin.sym} 1060 1770 0 0 {name=l_MRP_S lab=repsrc}
C {devices/lab_pin.sym} 1060 1800 0 0 {name=l_MRP_B lab=vdda}
T {replica of MCP gives the CMFB reference} 980 1860 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1800 0 0 {name=MRB
w=8u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 1770 0 0 {name=l_MRB_D lab=legrb}
C {devices/lab_pin.sym} 1540 1800 0 1 {name=l_MRB_G lab=ibias}
C {devices/lab_pin.sym} 1580 1830 0 0 {name=l_MRB_S lab=vssa}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l_MRB_B lab=vssa}
T {20 uA} 1500 1860 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1800 0 0 {name=MSRB
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 1770 0 0 {name=l_MSRB_D lab=vbcm}
C {devices/lab_pin.sym} 2060 1800 0 1 {name=l_MSRB_G lab=pdb}
C {devices/lab_pin.sym} 2100 1830 0 0 {name=l_MSRB_S lab=legrb}
C {devices/lab_pin.sym} 2100 1800 0 0 {name=l_MSRB_B lab=vssa}
T {opens the leg in power-down} 2020 1860 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=M2P
w=48u
l=0.36u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l_M2P_D lab=outp}
C {devices/lab_pin.sym} -20 2100 0 1 {name=l_M2P_G lab=xp}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l_M2P_S lab=vdda}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l_M2P_B lab=vdda}
T {300 uA, gm about 2.4 mS puts the output pole far above crossover} -60 2160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2100 0 0 {name=M2N
w=48u
l=0.36u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 2130 0 0 {name=l_M2N_D lab=outn}
C {devices/lab_pin.sym} 500 2100 0 1 {name=l_M2N_G lab=xn}
C {devices/lab_pin.sym} 540 2070 0 0 {name=l_M2N_S lab=vdda}
C {devices/lab_pin.sym} 540 2100 0 0 {name=l_M2N_B lab=vdda}
T {matched to M2P} 460 2160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2100 0 0 {name=M7P
w=8u
l=1u
ng=1
m=15
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 2070 0 0 {name=l_M7P_D lab=outp}
C {devices/lab_pin.sym} 1020 2100 0 1 {name=l_M7P_G lab=gate7}
C {devices/lab_pin.sym} 1060 2130 0 0 {name=l_M7P_S lab=foot7p}
C {devices/lab_pin.sym} 1060 2100 0 0 {name=l_M7P_B lab=vssa}
T {300 uA} 980 2160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2100 0 0 {name=M7N
w=8u
l=1u
ng=1
m=15
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 2070 0 0 {name=l_M7N_D lab=outn}
C {devices/lab_pin.sym} 1540 2100 0 1 {name=l_M7N_G lab=gate7}
C {devices/lab_pin.sym} 1580 2130 0 0 {name=l_M7N_S lab=foot7n}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l_M7N_B lab=vssa}
T {300 uA} 1500 2160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2080 2100 0 0 {name=RG7
model=rppd
w=0.5u
l=38u
b=0
m=1
body=vssa
spiceprefix=X}
C {devices/lab_pin.sym} 2080 2070 0 0 {name=l_RG7_P lab=ibias}
C {devices/lab_pin.sym} 2080 2130 0 0 {name=l_RG7_M lab=gate7}
T {20 kohm keeps the output common mode, coupled through the sink gates, off ibias} 2020 2160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MF7P
w=40u
l=0.13u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l_MF7P_D lab=foot7p}
C {devices/lab_pin.sym} -20 2400 0 1 {name=l_MF7P_G lab=pdb}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l_MF7P_S lab=vssa}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l_MF7P_B lab=vssa}
T {drops about 5 mV, and stacks the sink off in power-down} -60 2460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2400 0 0 {name=MF7N
w=40u
l=0.13u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 2370 0 0 {name=l_MF7N_D lab=foot7n}
C {devices/lab_pin.sym} 500 2400 0 1 {name=l_MF7N_G lab=pdb}
C {devices/lab_pin.sym} 540 2430 0 0 {name=l_MF7N_S lab=vssa}
C {devices/lab_pin.sym} 540 2400 0 0 {name=l_MF7N_B lab=vssa}
T {matched to MF7P} 460 2460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1040 2400 0 0 {name=RZP
model=rppd
w=2u
l=6u
b=0
m=1
body=vssa
spiceprefix=X}
C {devices/lab_pin.sym} 1040 2370 0 0 {name=l_RZP_P lab=xp}
C {devices/lab_pin.sym} 1040 2430 0 0 {name=l_RZP_M lab=zp}
T {about 830 ohm against 1/gm of 420 ohm, LHP zero near 300 MHz lifts the ss, -40 C margin to 70 deg} 980 2460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1560 2400 0 0 {name=RZN
model=rppd
w=2u
l=6u
b=0
m=1
body=vssa
spiceprefix=X}
C {devices/lab_pin.sym} 1560 2370 0 0 {name=l_RZN_P lab=xn}
C {devices/lab_pin.sym} 1560 2430 0 0 {name=l_RZN_M lab=zn}
T {matched to RZP} 1500 2460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2080 2400 0 0 {name=CCP
model=cap_cmim
w=29u
l=29u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2080 2370 0 0 {name=l_CCP_c0 lab=zp}
C {devices/lab_pin.sym} 2080 2430 0 0 {name=l_CCP_c1 lab=outp}
T {1.26 pF, GBW above 110 MHz at ss with cap wcs} 2020 2460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 2700 0 0 {name=CCN
model=cap_cmim
w=29u
l=29u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 2670 0 0 {name=l_CCN_c0 lab=zn}
C {devices/lab_pin.sym} 0 2730 0 0 {name=l_CCN_c1 lab=outn}
T {matched to CCP} -60 2760 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 520 2700 0 0 {name=CW5
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 520 2670 0 0 {name=l_CW5_c0 lab=outp}
C {devices/lab_pin.sym} 520 2730 0 0 {name=l_CW5_c1 lab=vssa}
T {output wiring to the array and the next stage} 460 2760 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 1040 2700 0 0 {name=CW6
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 1040 2670 0 0 {name=l_CW6_c0 lab=outn}
C {devices/lab_pin.sym} 1040 2730 0 0 {name=l_CW6_c1 lab=vssa}
T {output wiring to the array and the next stage} 980 2760 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2700 0 0 {name=MSON
w=16u
l=0.5u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 2670 0 0 {name=l_MSON_D lab=outp}
C {devices/lab_pin.sym} 1540 2700 0 1 {name=l_MSON_G lab=phi1e}
C {devices/lab_pin.sym} 1580 2730 0 0 {name=l_MSON_S lab=outn}
C {devices/lab_pin.sym} 1580 2700 0 0 {name=l_MSON_B lab=vssa}
T {output short, long because its lower threshold still conducts at 0.6 V and -40 C} 1500 2760 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 2700 0 0 {name=MSOP
w=16u
l=0.13u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 2730 0 0 {name=l_MSOP_D lab=outp}
C {devices/lab_pin.sym} 2060 2700 0 1 {name=l_MSOP_G lab=phi1eb}
C {devices/lab_pin.sym} 2100 2670 0 0 {name=l_MSOP_S lab=outn}
C {devices/lab_pin.sym} 2100 2700 0 0 {name=l_MSOP_B lab=vdda}
T {output short} 2020 2760 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MSXN
w=8u
l=0.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 0 0 {name=l_MSXN_D lab=xp}
C {devices/lab_pin.sym} -20 3000 0 1 {name=l_MSXN_G lab=phi1e}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l_MSXN_S lab=xn}
C {devices/lab_pin.sym} 20 3000 0 0 {name=l_MSXN_B lab=vssa}
T {first-stage short, no offset left on the Miller caps, long for a lower threshold} -60 3060 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3000 0 0 {name=MSXP
w=8u
l=0.13u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 3030 0 0 {name=l_MSXP_D lab=xp}
C {devices/lab_pin.sym} 500 3000 0 1 {name=l_MSXP_G lab=phi1eb}
C {devices/lab_pin.sym} 540 2970 0 0 {name=l_MSXP_S lab=xn}
C {devices/lab_pin.sym} 540 3000 0 0 {name=l_MSXP_B lab=vdda}
T {first-stage short} 460 3060 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3000 0 0 {name=MIP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 3030 0 0 {name=l_MIP_D lab=pdb}
C {devices/lab_pin.sym} 1020 3000 0 1 {name=l_MIP_G lab=pd}
C {devices/lab_pin.sym} 1060 2970 0 0 {name=l_MIP_S lab=vdda}
C {devices/lab_pin.sym} 1060 3000 0 0 {name=l_MIP_B lab=vdda}
T {local inverter} 980 3060 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3000 0 0 {name=MIN
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 2970 0 0 {name=l_MIN_D lab=pdb}
C {devices/lab_pin.sym} 1540 3000 0 1 {name=l_MIN_G lab=pd}
C {devices/lab_pin.sym} 1580 3030 0 0 {name=l_MIN_S lab=vssa}
C {devices/lab_pin.sym} 1580 3000 0 0 {name=l_MIN_B lab=vssa}
T {local inverter} 1500 3060 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 3000 0 0 {name=MDB
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 2970 0 0 {name=l_MDB_D lab=ibias}
C {devices/lab_pin.sym} 2060 3000 0 1 {name=l_MDB_G lab=pd}
C {devices/lab_pin.sym} 2100 3030 0 0 {name=l_MDB_S lab=vssa}
C {devices/lab_pin.sym} 2100 3000 0 0 {name=l_MDB_B lab=vssa}
T {NMOS gates to vssa} 2020 3060 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3300 0 0 {name=MDN
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 3270 0 0 {name=l_MDN_D lab=vcn}
C {devices/lab_pin.sym} -20 3300 0 1 {name=l_MDN_G lab=pd}
C {devices/lab_pin.sym} 20 3330 0 0 {name=l_MDN_S lab=vssa}
C {devices/lab_pin.sym} 20 3300 0 0 {name=l_MDN_B lab=vssa}
T {NMOS gates to vssa} -60 3360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3300 0 0 {name=MDC
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 3270 0 0 {name=l_MDC_D lab=vcmn}
C {devices/lab_pin.sym} 500 3300 0 1 {name=l_MDC_G lab=pd}
C {devices/lab_pin.sym} 540 3330 0 0 {name=l_MDC_S lab=vssa}
C {devices/lab_pin.sym} 540 3300 0 0 {name=l_MDC_B lab=vssa}
T {NMOS gates to vssa} 460 3360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3300 0 0 {name=MUB
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 3330 0 0 {name=l_MUB_D lab=vbp}
C {devices/lab_pin.sym} 1020 3300 0 1 {name=l_MUB_G lab=pdb}
C {devices/lab_pin.sym} 1060 3270 0 0 {name=l_MUB_S lab=vdda}
C {devices/lab_pin.sym} 1060 3300 0 0 {name=l_MUB_B lab=vdda}
T {PMOS gates to vdda} 980 3360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 3300 0 0 {name=MUC
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 3330 0 0 {name=l_MUC_D lab=vcp}
C {devices/lab_pin.sym} 1540 3300 0 1 {name=l_MUC_G lab=pdb}
C {devices/lab_pin.sym} 1580 3270 0 0 {name=l_MUC_S lab=vdda}
C {devices/lab_pin.sym} 1580 3300 0 0 {name=l_MUC_B lab=vdda}
T {PMOS gates to vdda} 1500 3360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 3300 0 0 {name=MUXP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 3330 0 0 {name=l_MUXP_D lab=xp}
C {devices/lab_pin.sym} 2060 3300 0 1 {name=l_MUXP_G lab=pdb}
C {devices/lab_pin.sym} 2100 3270 0 0 {name=l_MUXP_S lab=vdda}
C {devices/lab_pin.sym} 2100 3300 0 0 {name=l_MUXP_B lab=vdda}
T {second stage off} 2020 3360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MUXN
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 3630 0 0 {name=l_MUXN_D lab=xn}
C {devices/lab_pin.sym} -20 3600 0 1 {name=l_MUXN_G lab=pdb}
C {devices/lab_pin.sym} 20 3570 0 0 {name=l_MUXN_S lab=vdda}
C {devices/lab_pin.sym} 20 3600 0 0 {name=l_MUXN_B lab=vdda}
T {second stage off} -60 3660 0 0 0.2 0.2 {layer=8}
