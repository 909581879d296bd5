v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tutsa_unit} -600 -260 0 0 0.4 0.4 {}
C {devices/ipin.sym} -600 -160 0 0 {name=p_a0 lab=a0}
C {devices/ipin.sym} -600 -130 0 0 {name=p_a1 lab=a1}
C {devices/iopin.sym} -600 -100 0 0 {name=p_topp lab=topp}
C {devices/iopin.sym} -600 -70 0 0 {name=p_topn lab=topn}
C {devices/iopin.sym} -600 -40 0 0 {name=p_gb0p lab=gb0p}
C {devices/iopin.sym} -600 -10 0 0 {name=p_gb0n lab=gb0n}
C {devices/iopin.sym} -600 20 0 0 {name=p_gb1p lab=gb1p}
C {devices/iopin.sym} -600 50 0 0 {name=p_gb1n lab=gb1n}
C {devices/iopin.sym} -600 80 0 0 {name=p_gb2p lab=gb2p}
C {devices/iopin.sym} -600 110 0 0 {name=p_gb2n lab=gb2n}
C {devices/iopin.sym} -600 140 0 0 {name=p_gb3p lab=gb3p}
C {devices/iopin.sym} -600 170 0 0 {name=p_gb3n lab=gb3n}
C {devices/iopin.sym} -600 200 0 0 {name=p_vdda lab=vdda}
C {devices/iopin.sym} -600 230 0 0 {name=p_vssa lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CP
model=cap_cmim
w=8.1u
l=8.1u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l_CP_c0 lab=topp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l_CP_c1 lab=botp}
T {100 fF unit, top plate on the summing node} -60 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CN
model=cap_cmim
w=8.1u
l=8.1u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l_CN_c0 lab=topn}
C {devices/lab_pin.sym} 520 30 0 0 {name=l_CN_c1 lab=botn}
T {100 fF unit, top plate on the summing node} 460 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MA0N
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l_MA0N_D lab=a0b}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l_MA0N_G lab=a0}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l_MA0N_S lab=vssa}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l_MA0N_B lab=vssa}
T {long channel keeps power-down leakage low} 980 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MA0P
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l_MA0P_D lab=a0b}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l_MA0P_G lab=a0}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l_MA0P_S lab=vdda}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l_MA0P_B lab=vdda}
T {static, never toggles in conversion} 1500 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=MA1N
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l_MA1N_D lab=a1b}
C {devices/lab_pin.sym} 2060 0 0 1 {name=l_MA1N_G lab=a1}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l_MA1N_S lab=vssa}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l_MA1N_B lab=vssa}
T {long channel keeps power-down leakage low} 2020 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MA1P
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l_MA1P_D lab=a1b}
C {devices/lab_pin.sym} -20 300 0 1 {name=l_MA1P_G lab=a1}
C {devices/lab_pin.sym} 20 270 0 0 {name=l_MA1P_S lab=vdda}
C {devices/lab_pin.sym} 20 300 0 0 {name=l_MA1P_B lab=vdda}
T {static, never toggles in conversion} -60 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 300 0 0 {name=M0NA
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 0 {name=l_M0NA_D lab=sel0}
C {devices/lab_pin.sym} 500 300 0 1 {name=l_M0NA_G lab=a1}
C {devices/lab_pin.sym} 540 330 0 0 {name=l_M0NA_S lab=vssa}
C {devices/lab_pin.sym} 540 300 0 0 {name=l_M0NA_B lab=vssa}
T {decoder, speed irrelevant} 460 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 300 0 0 {name=M0NB
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l_M0NB_D lab=sel0}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l_M0NB_G lab=a0}
C {devices/lab_pin.sym} 1060 330 0 0 {name=l_M0NB_S lab=vssa}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l_M0NB_B lab=vssa}
T {decoder, speed irrelevant} 980 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 300 0 0 {name=M0PA
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 330 0 0 {name=l_M0PA_D lab=s0x}
C {devices/lab_pin.sym} 1540 300 0 1 {name=l_M0PA_G lab=a1}
C {devices/lab_pin.sym} 1580 270 0 0 {name=l_M0PA_S lab=vdda}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l_M0PA_B lab=vdda}
T {series pair of the nor} 1500 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 300 0 0 {name=M0PB
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l_M0PB_D lab=sel0}
C {devices/lab_pin.sym} 2060 300 0 1 {name=l_M0PB_G lab=a0}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l_M0PB_S lab=s0x}
C {devices/lab_pin.sym} 2100 300 0 0 {name=l_M0PB_B lab=vdda}
T {series pair of the nor} 2020 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M1NA
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l_M1NA_D lab=sel1}
C {devices/lab_pin.sym} -20 600 0 1 {name=l_M1NA_G lab=a1}
C {devices/lab_pin.sym} 20 630 0 0 {name=l_M1NA_S lab=vssa}
C {devices/lab_pin.sym} 20 600 0 0 {name=l_M1NA_B lab=vssa}
T {decoder, speed irrelevant} -60 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=M1NB
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 570 0 0 {name=l_M1NB_D lab=sel1}
C {devices/lab_pin.sym} 500 600 0 1 {name=l_M1NB_G lab=a0b}
C {devices/lab_pin.sym} 540 630 0 0 {name=l_M1NB_S lab=vssa}
C {devices/lab_pin.sym} 540 600 0 0 {name=l_M1NB_B lab=vssa}
T {decoder, speed irrelevant} 460 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 600 0 0 {name=M1PA
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l_M1PA_D lab=s1x}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l_M1PA_G lab=a1}
C {devices/lab_pin.sym} 1060 570 0 0 {name=l_M1PA_S lab=vdda}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l_M1PA_B lab=vdda}
T {series pair of the nor} 980 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 600 0 0 {name=M1PB
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l_M1PB_D lab=sel1}
C {devices/lab_pin.sym} 1540 600 0 1 {name=l_M1PB_G lab=a0b}
C {devices/lab_pin.sym} 1580 570 0 0 {name=l_M1PB_S lab=s1x}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l_M1PB_B lab=vdda}
T {series pair of the nor} 1500 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 600 0 0 {name=M2NA
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l_M2NA_D lab=sel2}
C {devices/lab_pin.sym} 2060 600 0 1 {name=l_M2NA_G lab=a1b}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l_M2NA_S lab=vssa}
C {devices/lab_pin.sym} 2100 600 0 0 {name=l_M2NA_B lab=vssa}
T {decoder, speed irrelevant} 2020 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M2NB
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l_M2NB_D lab=sel2}
C {devices/lab_pin.sym} -20 900 0 1 {name=l_M2NB_G lab=a0}
C {devices/lab_pin.sym} 20 930 0 0 {name=l_M2NB_S lab=vssa}
C {devices/lab_pin.sym} 20 900 0 0 {name=l_M2NB_B lab=vssa}
T {decoder, speed irrelevant} -60 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 900 0 0 {name=M2PA
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 930 0 0 {name=l_M2PA_D lab=s2x}
C {devices/lab_pin.sym} 500 900 0 1 {name=l_M2PA_G lab=a1b}
C {devices/lab_pin.sym} 540 870 0 0 {name=l_M2PA_S lab=vdda}
C {devices/lab_pin.sym} 540 900 0 0 {name=l_M2PA_B lab=vdda}
T {series pair of the nor} 460 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 900 0 0 {name=M2PB
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 930 0 0 {name=l_M2PB_D lab=sel2}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l_M2PB_G lab=a0}
C {devices/lab_pin.sym} 1060 870 0 0 {name=l_M2PB_S lab=s2x}
C {devices/lab_pin.sym} 1060 900 0 0 {name=l_M2PB_B lab=vdda}
T {series pair of the nor} 980 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 900 0 0 {name=M3NA
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 870 0 0 {name=l_M3NA_D lab=sel3}
C {devices/lab_pin.sym} 1540 900 0 1 {name=l_M3NA_G lab=a1b}
C {devices/lab_pin.sym} 1580 930 0 0 {name=l_M3NA_S lab=vssa}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l_M3NA_B lab=vssa}
T {decoder, speed irrelevant} 1500 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 900 0 0 {name=M3NB
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 870 0 0 {name=l_M3NB_D lab=sel3}
C {devices/lab_pin.sym} 2060 900 0 1 {name=l_M3NB_G lab=a0b}
C {devices/lab_pin.sym} 2100 930 0 0 {name=l_M3NB_S lab=vssa}
C {devices/lab_pin.sym} 2100 900 0 0 {name=l_M3NB_B lab=vssa}
T {decoder, speed irrelevant} 2020 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M3PA
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l_M3PA_D lab=s3x}
C {devices/lab_pin.sym} -20 1200 0 1 {name=l_M3PA_G lab=a1b}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l_M3PA_S lab=vdda}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l_M3PA_B lab=vdda}
T {series pair of the nor} -60 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1200 0 0 {name=M3PB
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 1230 0 0 {name=l_M3PB_D lab=sel3}
C {devices/lab_pin.sym} 500 1200 0 1 {name=l_M3PB_G lab=a0b}
C {devices/lab_pin.sym} 540 1170 0 0 {name=l_M3PB_S lab=s3x}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l_M3PB_B lab=vdda}
T {series pair of the nor} 460 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=M0IN
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 1170 0 0 {name=l_M0IN_D lab=sel0b}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l_M0IN_G lab=sel0}
C {devices/lab_pin.sym} 1060 1230 0 0 {name=l_M0IN_S lab=vssa}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l_M0IN_B lab=vssa}
T {static inverter} 980 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1200 0 0 {name=M0IP
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 1230 0 0 {name=l_M0IP_D lab=sel0b}
C {devices/lab_pin.sym} 1540 1200 0 1 {name=l_M0IP_G lab=sel0}
C {devices/lab_pin.sym} 1580 1170 0 0 {name=l_M0IP_S lab=vdda}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l_M0IP_B lab=vdda}
T {static inverter} 1500 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1200 0 0 {name=M1IN
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 1170 0 0 {name=l_M1IN_D lab=sel1b}
C {devices/lab_pin.sym} 2060 1200 0 1 {name=l_M1IN_G lab=sel1}
C {devices/lab_pin.sym} 2100 1230 0 0 {name=l_M1IN_S lab=vssa}
C {devices/lab_pin.sym} 2100 1200 0 0 {name=l_M1IN_B lab=vssa}
T {static inverter} 2020 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=M1IP
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l_M1IP_D lab=sel1b}
C {devices/lab_pin.sym} -20 1500 0 1 {name=l_M1IP_G lab=sel1}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l_M1IP_S lab=vdda}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l_M1IP_B lab=vdda}
T {static inverter} -60 1560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1500 0 0 {name=M2IN
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 1470 0 0 {name=l_M2IN_D lab=sel2b}
C {devices/lab_pin.sym} 500 1500 0 1 {name=l_M2IN_G lab=sel2}
C {devices/lab_pin.sym} 540 1530 0 0 {name=l_M2IN_S lab=vssa}
C {devices/lab_pin.sym} 540 1500 0 0 {name=l_M2IN_B lab=vssa}
T {static inverter} 460 1560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1500 0 0 {name=M2IP
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 1530 0 0 {name=l_M2IP_D lab=sel2b}
C {devices/lab_pin.sym} 1020 1500 0 1 {name=l_M2IP_G lab=sel2}
C {devices/lab_pin.sym} 1060 1470 0 0 {name=l_M2IP_S lab=vdda}
C {devices/lab_pin.sym} 1060 1500 0 0 {name=l_M2IP_B lab=vdda}
T {static inverter} 980 1560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1500 0 0 {name=M3IN
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 1470 0 0 {name=l_M3IN_D lab=sel3b}
C {devices/lab_pin.sym} 1540 1500 0 1 {name=l_M3IN_G lab=sel3}
C {devices/lab_pin.sym} 1580 1530 0 0 {name=l_M3IN_S lab=vssa}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l_M3IN_B lab=vssa}
T {static inverter} 1500 1560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1500 0 0 {name=M3IP
w=0.3u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 1530 0 0 {name=l_M3IP_D lab=sel3b}
C {devices/lab_pin.sym} 2060 1500 0 1 {name=l_M3IP_G lab=sel3}
C {devices/lab_pin.sym} 2100 1470 0 0 {name=l_M3IP_S lab=vdda}
C {devices/lab_pin.sym} 2100 1500 0 0 {name=l_M3IP_B lab=vdda}
T {static inverter} 2020 1560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MS0PN
w=4u
l=0.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l_MS0PN_D lab=botp}
C {devices/lab_pin.sym} -20 1800 0 1 {name=l_MS0PN_G lab=sel0}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l_MS0PN_S lab=gb0p}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l_MS0PN_B lab=vssa}
T {0.5 um keeps the feedback unit switch on at mid-rail at ss and -40 C} -60 1860 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1800 0 0 {name=MS0PP
w=8u
l=0.13u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 1830 0 0 {name=l_MS0PP_D lab=botp}
C {devices/lab_pin.sym} 500 1800 0 1 {name=l_MS0PP_G lab=sel0b}
C {devices/lab_pin.sym} 540 1770 0 0 {name=l_MS0PP_S lab=gb0p}
C {devices/lab_pin.sym} 540 1800 0 0 {name=l_MS0PP_B lab=vdda}
T {about 10 kohm at mid-rail, ss and -40 C, where the nmos is nearly off} 460 1860 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1800 0 0 {name=MS1PN
w=4u
l=0.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 1770 0 0 {name=l_MS1PN_D lab=botp}
C {devices/lab_pin.sym} 1020 1800 0 1 {name=l_MS1PN_G lab=sel1}
C {devices/lab_pin.sym} 1060 1830 0 0 {name=l_MS1PN_S lab=gb1p}
C {devices/lab_pin.sym} 1060 1800 0 0 {name=l_MS1PN_B lab=vssa}
T {as group 0} 980 1860 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1800 0 0 {name=MS1PP
w=8u
l=0.13u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 1830 0 0 {name=l_MS1PP_D lab=botp}
C {devices/lab_pin.sym} 1540 1800 0 1 {name=l_MS1PP_G lab=sel1b}
C {devices/lab_pin.sym} 1580 1770 0 0 {name=l_MS1PP_S lab=gb1p}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l_MS1PP_B lab=vdda}
T {as group 0} 1500 1860 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1800 0 0 {name=MS2PN
w=4u
l=0.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 1770 0 0 {name=l_MS2PN_D lab=botp}
C {devices/lab_pin.sym} 2060 1800 0 1 {name=l_MS2PN_G lab=sel2}
C {devices/lab_pin.sym} 2100 1830 0 0 {name=l_MS2PN_S lab=gb2p}
C {devices/lab_pin.sym} 2100 1800 0 0 {name=l_MS2PN_B lab=vssa}
T {as group 0} 2020 1860 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MS2PP
w=8u
l=0.13u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l_MS2PP_D lab=botp}
C {devices/lab_pin.sym} -20 2100 0 1 {name=l_MS2PP_G lab=sel2b}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l_MS2PP_S lab=gb2p}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l_MS2PP_B lab=vdda}
T {as group 0} -60 2160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2100 0 0 {name=MS3PN
w=4u
l=0.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 2070 0 0 {name=l_MS3PN_D lab=botp}
C {devices/lab_pin.sym} 500 2100 0 1 {name=l_MS3PN_G lab=sel3}
C {devices/lab_pin.sym} 540 2130 0 0 {name=l_MS3PN_S lab=gb3p}
C {devices/lab_pin.sym} 540 2100 0 0 {name=l_MS3PN_B lab=vssa}
T {as group 0} 460 2160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2100 0 0 {name=MS3PP
w=8u
l=0.13u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 2130 0 0 {name=l_MS3PP_D lab=botp}
C {devices/lab_pin.sym} 1020 2100 0 1 {name=l_MS3PP_G lab=sel3b}
C {devices/lab_pin.sym} 1060 2070 0 0 {name=l_MS3PP_S lab=gb3p}
C {devices/lab_pin.sym} 1060 2100 0 0 {name=l_MS3PP_B lab=vdda}
T {as group 0} 980 2160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2100 0 0 {name=MS0NN
w=4u
l=0.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 2070 0 0 {name=l_MS0NN_D lab=botn}
C {devices/lab_pin.sym} 1540 2100 0 1 {name=l_MS0NN_G lab=sel0}
C {devices/lab_pin.sym} 1580 2130 0 0 {name=l_MS0NN_S lab=gb0n}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l_MS0NN_B lab=vssa}
T {mirror of the p side} 1500 2160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 2100 0 0 {name=MS0NP
w=8u
l=0.13u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 2130 0 0 {name=l_MS0NP_D lab=botn}
C {devices/lab_pin.sym} 2060 2100 0 1 {name=l_MS0NP_G lab=sel0b}
C {devices/lab_pin.sym} 2100 2070 0 0 {name=l_MS0NP_S lab=gb0n}
C {devices/lab_pin.sym} 2100 2100 0 0 {name=l_MS0NP_B lab=vdda}
T {mirror of the p side} 2020 2160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MS1NN
w=4u
l=0.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l_MS1NN_D lab=botn}
C {devices/lab_pin.sym} -20 2400 0 1 {name=l_MS1NN_G lab=sel1}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l_MS1NN_S lab=gb1n}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l_MS1NN_B lab=vssa}
T {mirror of the p side} -60 2460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2400 0 0 {name=MS1NP
w=8u
l=0.13u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 2430 0 0 {name=l_MS1NP_D lab=botn}
C {devices/lab_pin.sym} 500 2400 0 1 {name=l_MS1NP_G lab=sel1b}
C {devices/lab_pin.sym} 540 2370 0 0 {name=l_MS1NP_S lab=gb1n}
C {devices/lab_pin.sym} 540 2400 0 0 {name=l_MS1NP_B lab=vdda}
T {mirror of the p side} 460 2460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2400 0 0 {name=MS2NN
w=4u
l=0.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 2370 0 0 {name=l_MS2NN_D lab=botn}
C {devices/lab_pin.sym} 1020 2400 0 1 {name=l_MS2NN_G lab=sel2}
C {devices/lab_pin.sym} 1060 2430 0 0 {name=l_MS2NN_S lab=gb2n}
C {devices/lab_pin.sym} 1060 2400 0 0 {name=l_MS2NN_B lab=vssa}
T {mirror of the p side} 980 2460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2400 0 0 {name=MS2NP
w=8u
l=0.13u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 2430 0 0 {name=l_MS2NP_D lab=botn}
C {devices/lab_pin.sym} 1540 2400 0 1 {name=l_MS2NP_G lab=sel2b}
C {devices/lab_pin.sym} 1580 2370 0 0 {name=l_MS2NP_S lab=gb2n}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l_MS2NP_B lab=vdda}
T {mirror of the p side} 1500 2460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 2400 0 0 {name=MS3NN
w=4u
l=0.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 2370 0 0 {name=l_MS3NN_D lab=botn}
C {devices/lab_pin.sym} 2060 2400 0 1 {name=l_MS3NN_G lab=sel3}
C {devices/lab_pin.sym} 2100 2430 0 0 {name=l_MS3NN_S lab=gb3n}
C {devices/lab_pin.sym} 2100 2400 0 0 {name=l_MS3NN_B lab=vssa}
T {mirror of the p side} 2020 2460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=MS3NP
w=8u
l=0.13u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 2730 0 0 {name=l_MS3NP_D lab=botn}
C {devices/lab_pin.sym} -20 2700 0 1 {name=l_MS3NP_G lab=sel3b}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l_MS3NP_S lab=gb3n}
C {devices/lab_pin.sym} 20 2700 0 0 {name=l_MS3NP_B lab=vdda}
T {mirror of the p side} -60 2760 0 0 0.2 0.2 {layer=8}
