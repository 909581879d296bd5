v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tutsa_ladder} 560 40 0 0 0.4 0.4 {}
T {The end switches scale every threshold by the share of the string that they take,
so they are made small against the 3.2 kohm string: about 0.5 % at ss and -40 C.} 560 80 0 0 0.2 0.2 {layer=8}
P 4 5 840 100 1320 100 1320 1700 840 1700 840 100 {dash=8}
T {STRING AND TAPS} 850 1710 0 0 0.3 0.3 {}
P 4 5 560 1420 820 1420 820 1700 560 1700 560 1420 {dash=8}
T {POWER-DOWN} 570 1710 0 0 0.3 0.3 {}

N 1000 120 1000 150 {lab=vrefp_lad}
N 1000 210 1000 250 {lab=top}
N 1000 310 1000 330 {lab=n15}
N 1000 390 1000 410 {lab=n14}
N 1000 470 1000 490 {lab=t13}
N 1000 550 1000 570 {lab=n12}
N 1000 630 1000 650 {lab=t11}
N 1000 710 1000 730 {lab=n10}
N 1000 790 1000 810 {lab=t9}
N 1000 870 1000 890 {lab=n8}
N 1000 950 1000 970 {lab=t7}
N 1000 1030 1000 1050 {lab=n6}
N 1000 1110 1000 1130 {lab=t5}
N 1000 1190 1000 1210 {lab=n4}
N 1000 1270 1000 1290 {lab=t3}
N 1000 1350 1000 1370 {lab=n2}
N 1000 1430 1000 1450 {lab=n1}
N 1000 1510 1000 1550 {lab=bottom}
N 1000 1610 1000 1640 {lab=vrefn_lad}

N 1000 480 1100 480 {lab=t13}
N 1100 480 1180 480 {lab=t13}
N 1180 480 1260 480 {lab=t13}
N 1000 640 1100 640 {lab=t11}
N 1100 640 1180 640 {lab=t11}
N 1180 640 1260 640 {lab=t11}
N 1000 800 1100 800 {lab=t9}
N 1100 800 1180 800 {lab=t9}
N 1180 800 1260 800 {lab=t9}
N 1000 960 1100 960 {lab=t7}
N 1100 960 1180 960 {lab=t7}
N 1180 960 1260 960 {lab=t7}
N 1000 1120 1100 1120 {lab=t5}
N 1100 1120 1180 1120 {lab=t5}
N 1180 1120 1260 1120 {lab=t5}
N 1000 1280 1100 1280 {lab=t3}
N 1100 1280 1180 1280 {lab=t3}
N 1180 1280 1260 1280 {lab=t3}

N 620 1550 680 1550 {lab=pd}
N 680 1500 680 1600 {lab=pd}
N 720 1530 720 1570 {lab=pdb}

C {devices/iopin.sym} 1000 120 3 0 {name=p_vrefp_lad lab=vrefp_lad}
C {devices/iopin.sym} 1000 1640 1 0 {name=p_vrefn_lad lab=vrefn_lad}
C {devices/ipin.sym} 620 1550 0 0 {name=p_pd lab=pd}
C {devices/opin.sym} 1260 480 0 0 {name=p_t13 lab=t13}
C {devices/opin.sym} 1260 640 0 0 {name=p_t11 lab=t11}
C {devices/opin.sym} 1260 800 0 0 {name=p_t9 lab=t9}
C {devices/opin.sym} 1260 960 0 0 {name=p_t7 lab=t7}
C {devices/opin.sym} 1260 1120 0 0 {name=p_t5 lab=t5}
C {devices/opin.sym} 1260 1280 0 0 {name=p_t3 lab=t3}
C {devices/iopin.sym} 600 200 0 0 {name=p_vdda lab=vdda}
C {devices/iopin.sym} 600 230 0 0 {name=p_vssa lab=vssa}

C {sg13g2_pr/sg13_lv_pmos.sym} 980 180 0 0 {name=MST
w=800u
l=0.13u
ng=80
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 960 180 0 0 {name=l_MST_G lab=pd}
C {devices/lab_pin.sym} 1000 180 0 1 {name=l_MST_B lab=vdda}
T {about 4 ohm at a 0.85 V source; static, so its gate load does not matter} 1040 140 0 0 0.2 0.2 {layer=8}
C {devices/lab_wire.sym} 1000 250 0 0 {name=l_top sig_type=std_logic lab=top}

C {sg13g2_pr/rsil.sym} 1000 280 2 0 {name=R16
model=rsil
w=2u
l=55.2u
b=0
m=1
body=vssa
spiceprefix=X}
C {devices/lab_wire.sym} 1000 330 0 0 {name=l_n15 sig_type=std_logic lab=n15}
C {sg13g2_pr/rsil.sym} 1000 360 2 0 {name=R15
model=rsil
w=2u
l=55.2u
b=0
m=1
body=vssa
spiceprefix=X}
C {devices/lab_wire.sym} 1000 410 0 0 {name=l_n14 sig_type=std_logic lab=n14}
C {sg13g2_pr/rsil.sym} 1000 440 2 0 {name=R14
model=rsil
w=2u
l=55.2u
b=0
m=1
body=vssa
spiceprefix=X}
C {sg13g2_pr/rsil.sym} 1000 520 2 0 {name=R13
model=rsil
w=2u
l=55.2u
b=0
m=1
body=vssa
spiceprefix=X}
C {devices/lab_wire.sym} 1000 570 0 0 {name=l_n12 sig_type=std_logic lab=n12}
C {sg13g2_pr/rsil.sym} 1000 600 2 0 {name=R12
model=rsil
w=2u
l=55.2u
b=0
m=1
body=vssa
spiceprefix=X}
C {sg13g2_pr/rsil.sym} 1000 680 2 0 {name=R11
model=rsil
w=2u
l=55.2u
b=0
m=1
body=vssa
spiceprefix=X}
C {devices/lab_wire.sym} 1000 730 0 0 {name=l_n10 sig_type=std_logic lab=n10}
C {sg13g2_pr/rsil.sym} 1000 760 2 0 {name=R10
model=rsil
w=2u
l=55.2u
b=0
m=1
body=vssa
spiceprefix=X}
C {sg13g2_pr/rsil.sym} 1000 840 2 0 {name=R9
model=rsil
w=2u
l=55.2u
b=0
m=1
body=vssa
spiceprefix=X}
C {devices/lab_wire.sym} 1000 890 0 0 {name=l_n8 sig_type=std_logic lab=n8}
C {sg13g2_pr/rsil.sym} 1000 920 2 0 {name=R8
model=rsil
w=2u
l=55.2u
b=0
m=1
body=vssa
spiceprefix=X}
C {sg13g2_pr/rsil.sym} 1000 1000 2 0 {name=R7
model=rsil
w=2u
l=55.2u
b=0
m=1
body=vssa
spiceprefix=X}
C {devices/lab_wire.sym} 1000 1050 0 0 {name=l_n6 sig_type=std_logic lab=n6}
C {sg13g2_pr/rsil.sym} 1000 1080 2 0 {name=R6
model=rsil
w=2u
l=55.2u
b=0
m=1
body=vssa
spiceprefix=X}
C {sg13g2_pr/rsil.sym} 1000 1160 2 0 {name=R5
model=rsil
w=2u
l=55.2u
b=0
m=1
body=vssa
spiceprefix=X}
C {devices/lab_wire.sym} 1000 1210 0 0 {name=l_n4 sig_type=std_logic lab=n4}
C {sg13g2_pr/rsil.sym} 1000 1240 2 0 {name=R4
model=rsil
w=2u
l=55.2u
b=0
m=1
body=vssa
spiceprefix=X}
C {sg13g2_pr/rsil.sym} 1000 1320 2 0 {name=R3
model=rsil
w=2u
l=55.2u
b=0
m=1
body=vssa
spiceprefix=X}
C {devices/lab_wire.sym} 1000 1370 0 0 {name=l_n2 sig_type=std_logic lab=n2}
C {sg13g2_pr/rsil.sym} 1000 1400 2 0 {name=R2
model=rsil
w=2u
l=55.2u
b=0
m=1
body=vssa
spiceprefix=X}
C {devices/lab_wire.sym} 1000 1450 0 0 {name=l_n1 sig_type=std_logic lab=n1}
C {sg13g2_pr/rsil.sym} 1000 1480 2 0 {name=R1
model=rsil
w=2u
l=55.2u
b=0
m=1
body=vssa
spiceprefix=X}
T {16 x 200 ohm, 2 um wide for matching} 880 1460 0 0 0.2 0.2 {layer=8}
C {devices/lab_wire.sym} 1000 1550 0 0 {name=l_bottom sig_type=std_logic lab=bottom}

C {sg13g2_pr/sg13_lv_nmos.sym} 980 1580 0 0 {name=MSB
w=400u
l=0.13u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 960 1580 0 0 {name=l_MSB_G lab=pdb}
C {devices/lab_pin.sym} 1000 1580 0 1 {name=l_MSB_B lab=vssa}
T {about 4 ohm, matches the top switch} 1040 1570 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/cap_cmim.sym} 1100 510 0 0 {name=CD13
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1100 540 0 0 {name=l_CD13 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1180 510 0 0 {name=CW13
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 1180 540 0 0 {name=l_CW13 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1100 670 0 0 {name=CD11
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1100 700 0 0 {name=l_CD11 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1180 670 0 0 {name=CW11
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l_CW11 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1100 830 0 0 {name=CD9
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1100 860 0 0 {name=l_CD9 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1180 830 0 0 {name=CW9
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 1180 860 0 0 {name=l_CW9 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1100 990 0 0 {name=CD7
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1100 1020 0 0 {name=l_CD7 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1180 990 0 0 {name=CW7
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 1180 1020 0 0 {name=l_CW7 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1100 1150 0 0 {name=CD5
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1100 1180 0 0 {name=l_CD5 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1180 1150 0 0 {name=CW5
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 1180 1180 0 0 {name=l_CW5 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1100 1310 0 0 {name=CD3
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1100 1340 0 0 {name=l_CD3 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1180 1310 0 0 {name=CW3
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 1180 1340 0 0 {name=l_CW3 lab=vssa}
T {0.5 pF a tap, holds it against the kick;
2 fF of route to two comparators} 1120 340 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/sg13_lv_pmos.sym} 700 1500 0 0 {name=MIP
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 720 1470 0 0 {name=l_MIP_S lab=vdda}
C {devices/lab_pin.sym} 720 1500 0 1 {name=l_MIP_B lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1600 0 0 {name=MIN
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 720 1630 0 0 {name=l_MIN_S lab=vssa}
C {devices/lab_pin.sym} 720 1600 0 1 {name=l_MIN_B lab=vssa}
C {devices/lab_wire.sym} 720 1550 0 1 {name=l_pdb sig_type=std_logic lab=pdb}
T {drives the bottom switch gate} 580 1440 0 0 0.2 0.2 {layer=8}
