v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tutsa_bias} -600 -260 0 0 0.4 0.4 {}
C {devices/ipin.sym} -600 -160 0 0 {name=p_pd lab=pd}
C {devices/iopin.sym} -600 -130 0 0 {name=p_ibias_ota lab=ibias_ota}
C {devices/iopin.sym} -600 -100 0 0 {name=p_vdda lab=vdda}
C {devices/iopin.sym} -600 -70 0 0 {name=p_vssa lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1
w=4u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l_MN1_D lab=vng}
C {devices/lab_pin.sym} -20 0 0 1 {name=l_MN1_G lab=vng}
C {devices/lab_pin.sym} 20 30 0 0 {name=l_MN1_S lab=vssa}
C {devices/lab_pin.sym} 20 0 0 0 {name=l_MN1_B lab=vssa}
T {long, low output conductance} -60 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MN2
w=4u
l=2u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l_MN2_D lab=drain2}
C {devices/lab_pin.sym} 500 0 0 1 {name=l_MN2_G lab=vng}
C {devices/lab_pin.sym} 540 30 0 0 {name=l_MN2_S lab=nr}
C {devices/lab_pin.sym} 540 0 0 0 {name=l_MN2_B lab=vssa}
T {K = 4} 460 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MSN
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l_MSN_D lab=vpg}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l_MSN_G lab=pdb}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l_MSN_S lab=drain2}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l_MSN_B lab=vssa}
T {opens the loop in power-down, MN2 leaks at 85 C} 980 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1560 0 0 0 {name=RB
model=rppd
w=1u
l=35u
b=0
m=1
body=vssa
spiceprefix=X}
C {devices/lab_pin.sym} 1560 -30 0 0 {name=l_RB_P lab=nr}
C {devices/lab_pin.sym} 1560 30 0 0 {name=l_RB_M lab=vssa}
T {about 10 uA at tt, constant gm over temperature} 1500 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=MP1
w=4u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l_MP1_D lab=vng}
C {devices/lab_pin.sym} 2060 0 0 1 {name=l_MP1_G lab=vpg}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l_MP1_S lab=vdda}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l_MP1_B lab=vdda}
T {1:1 mirror} 2020 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP2
w=4u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l_MP2_D lab=vpg}
C {devices/lab_pin.sym} -20 300 0 1 {name=l_MP2_G lab=vpg}
C {devices/lab_pin.sym} 20 270 0 0 {name=l_MP2_S lab=vdda}
C {devices/lab_pin.sym} 20 300 0 0 {name=l_MP2_B lab=vdda}
T {1:1 mirror} -60 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 520 300 0 0 {name=CW1
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l_CW1_c0 lab=vpg}
C {devices/lab_pin.sym} 520 330 0 0 {name=l_CW1_c1 lab=vssa}
T {gate wiring to the output mirror} 460 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 300 0 0 {name=MP3
w=4u
l=2u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 330 0 0 {name=l_MP3_D lab=ibias_ota}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l_MP3_G lab=vpg}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l_MP3_S lab=vdda}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l_MP3_B lab=vdda}
T {20 uA into the OTA diode} 980 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 300 0 0 {name=MS1
w=0.3u
l=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 330 0 0 {name=l_MS1_D lab=start}
C {devices/lab_pin.sym} 1540 300 0 1 {name=l_MS1_G lab=pd}
C {devices/lab_pin.sym} 1580 270 0 0 {name=l_MS1_S lab=vdda}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l_MS1_B lab=vdda}
T {weak pull-up, off in power-down} 1500 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 300 0 0 {name=MS2
w=2u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l_MS2_D lab=start}
C {devices/lab_pin.sym} 2060 300 0 1 {name=l_MS2_G lab=vng}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l_MS2_S lab=vssa}
C {devices/lab_pin.sym} 2100 300 0 0 {name=l_MS2_B lab=vssa}
T {holds start low once the loop runs} 2020 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MS3
w=1u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l_MS3_D lab=vpg}
C {devices/lab_pin.sym} -20 600 0 1 {name=l_MS3_G lab=start}
C {devices/lab_pin.sym} 20 630 0 0 {name=l_MS3_S lab=vssa}
C {devices/lab_pin.sym} 20 600 0 0 {name=l_MS3_B lab=vssa}
T {kicks the PMOS gates down from zero current} -60 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MS4
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 570 0 0 {name=l_MS4_D lab=start}
C {devices/lab_pin.sym} 500 600 0 1 {name=l_MS4_G lab=pd}
C {devices/lab_pin.sym} 540 630 0 0 {name=l_MS4_S lab=vssa}
C {devices/lab_pin.sym} 540 600 0 0 {name=l_MS4_B lab=vssa}
T {keeps start low in power-down} 460 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 600 0 0 {name=MIP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l_MIP_D lab=pdb}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l_MIP_G lab=pd}
C {devices/lab_pin.sym} 1060 570 0 0 {name=l_MIP_S lab=vdda}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l_MIP_B lab=vdda}
T {local inverter} 980 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 600 0 0 {name=MIN
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 570 0 0 {name=l_MIN_D lab=pdb}
C {devices/lab_pin.sym} 1540 600 0 1 {name=l_MIN_G lab=pd}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l_MIN_S lab=vssa}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l_MIN_B lab=vssa}
T {local inverter} 1500 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 600 0 0 {name=MDN
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l_MDN_D lab=vng}
C {devices/lab_pin.sym} 2060 600 0 1 {name=l_MDN_G lab=pd}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l_MDN_S lab=vssa}
C {devices/lab_pin.sym} 2100 600 0 0 {name=l_MDN_B lab=vssa}
T {NMOS gates to vssa} 2020 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MDP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l_MDP_D lab=vpg}
C {devices/lab_pin.sym} -20 900 0 1 {name=l_MDP_G lab=pdb}
C {devices/lab_pin.sym} 20 870 0 0 {name=l_MDP_S lab=vdda}
C {devices/lab_pin.sym} 20 900 0 0 {name=l_MDP_B lab=vdda}
T {PMOS gates to vdda} -60 960 0 0 0.2 0.2 {layer=8}
