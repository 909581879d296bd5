v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tutsa_ladder} -600 -260 0 0 0.4 0.4 {}
C {devices/ipin.sym} -600 -160 0 0 {name=p_pd lab=pd}
C {devices/opin.sym} -600 -130 0 0 {name=p_t3 lab=t3}
C {devices/opin.sym} -600 -100 0 0 {name=p_t5 lab=t5}
C {devices/opin.sym} -600 -70 0 0 {name=p_t7 lab=t7}
C {devices/opin.sym} -600 -40 0 0 {name=p_t9 lab=t9}
C {devices/opin.sym} -600 -10 0 0 {name=p_t11 lab=t11}
C {devices/opin.sym} -600 20 0 0 {name=p_t13 lab=t13}
C {devices/iopin.sym} -600 50 0 0 {name=p_vrefp_lad lab=vrefp_lad}
C {devices/iopin.sym} -600 80 0 0 {name=p_vrefn_lad lab=vrefn_lad}
C {devices/iopin.sym} -600 110 0 0 {name=p_vdda lab=vdda}
C {devices/iopin.sym} -600 140 0 0 {name=p_vssa lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MIN
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l_MIN_D lab=pdb}
C {devices/lab_pin.sym} -20 0 0 1 {name=l_MIN_G lab=pd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l_MIN_S lab=vssa}
C {devices/lab_pin.sym} 20 0 0 0 {name=l_MIN_B lab=vssa}
T {drives the bottom switch gate} -60 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MIP
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 30 0 0 {name=l_MIP_D lab=pdb}
C {devices/lab_pin.sym} 500 0 0 1 {name=l_MIP_G lab=pd}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l_MIP_S lab=vdda}
C {devices/lab_pin.sym} 540 0 0 0 {name=l_MIP_B lab=vdda}
T {drives the bottom switch gate} 460 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MST
w=200u
l=0.13u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l_MST_D lab=top}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l_MST_G lab=pd}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l_MST_S lab=vrefp_lad}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l_MST_B lab=vdda}
T {about 15 ohm at 0.85 V source, 1 % of the string} 980 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MSB
w=100u
l=0.13u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l_MSB_D lab=bottom}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l_MSB_G lab=pdb}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l_MSB_S lab=vrefn_lad}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l_MSB_B lab=vssa}
T {about 15 ohm, matches the top switch} 1500 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rsil.sym} 2080 0 0 0 {name=R1
model=rsil
w=2u
l=27.6u
b=0
m=1
body=vssa
spiceprefix=X}
C {devices/lab_pin.sym} 2080 -30 0 0 {name=l_R1_P lab=bottom}
C {devices/lab_pin.sym} 2080 30 0 0 {name=l_R1_M lab=n1}
T {100 ohm, 2 um wide for matching} 2020 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rsil.sym} 0 300 0 0 {name=R2
model=rsil
w=2u
l=27.6u
b=0
m=1
body=vssa
spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l_R2_P lab=n1}
C {devices/lab_pin.sym} 0 330 0 0 {name=l_R2_M lab=n2}
T {equal segment} -60 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rsil.sym} 520 300 0 0 {name=R3
model=rsil
w=2u
l=27.6u
b=0
m=1
body=vssa
spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l_R3_P lab=n2}
C {devices/lab_pin.sym} 520 330 0 0 {name=l_R3_M lab=t3}
T {equal segment} 460 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rsil.sym} 1040 300 0 0 {name=R4
model=rsil
w=2u
l=27.6u
b=0
m=1
body=vssa
spiceprefix=X}
C {devices/lab_pin.sym} 1040 270 0 0 {name=l_R4_P lab=t3}
C {devices/lab_pin.sym} 1040 330 0 0 {name=l_R4_M lab=n4}
T {equal segment} 980 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rsil.sym} 1560 300 0 0 {name=R5
model=rsil
w=2u
l=27.6u
b=0
m=1
body=vssa
spiceprefix=X}
C {devices/lab_pin.sym} 1560 270 0 0 {name=l_R5_P lab=n4}
C {devices/lab_pin.sym} 1560 330 0 0 {name=l_R5_M lab=t5}
T {equal segment} 1500 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rsil.sym} 2080 300 0 0 {name=R6
model=rsil
w=2u
l=27.6u
b=0
m=1
body=vssa
spiceprefix=X}
C {devices/lab_pin.sym} 2080 270 0 0 {name=l_R6_P lab=t5}
C {devices/lab_pin.sym} 2080 330 0 0 {name=l_R6_M lab=n6}
T {equal segment} 2020 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rsil.sym} 0 600 0 0 {name=R7
model=rsil
w=2u
l=27.6u
b=0
m=1
body=vssa
spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l_R7_P lab=n6}
C {devices/lab_pin.sym} 0 630 0 0 {name=l_R7_M lab=t7}
T {equal segment} -60 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rsil.sym} 520 600 0 0 {name=R8
model=rsil
w=2u
l=27.6u
b=0
m=1
body=vssa
spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 0 {name=l_R8_P lab=t7}
C {devices/lab_pin.sym} 520 630 0 0 {name=l_R8_M lab=n8}
T {equal segment} 460 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rsil.sym} 1040 600 0 0 {name=R9
model=rsil
w=2u
l=27.6u
b=0
m=1
body=vssa
spiceprefix=X}
C {devices/lab_pin.sym} 1040 570 0 0 {name=l_R9_P lab=n8}
C {devices/lab_pin.sym} 1040 630 0 0 {name=l_R9_M lab=t9}
T {equal segment} 980 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rsil.sym} 1560 600 0 0 {name=R10
model=rsil
w=2u
l=27.6u
b=0
m=1
body=vssa
spiceprefix=X}
C {devices/lab_pin.sym} 1560 570 0 0 {name=l_R10_P lab=t9}
C {devices/lab_pin.sym} 1560 630 0 0 {name=l_R10_M lab=n10}
T {equal segment} 1500 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rsil.sym} 2080 600 0 0 {name=R11
model=rsil
w=2u
l=27.6u
b=0
m=1
body=vssa
spiceprefix=X}
C {devices/lab_pin.sym} 2080 570 0 0 {name=l_R11_P lab=n10}
C {devices/lab_pin.sym} 2080 630 0 0 {name=l_R11_M lab=t11}
T {equal segment} 2020 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rsil.sym} 0 900 0 0 {name=R12
model=rsil
w=2u
l=27.6u
b=0
m=1
body=vssa
spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 0 {name=l_R12_P lab=t11}
C {devices/lab_pin.sym} 0 930 0 0 {name=l_R12_M lab=n12}
T {equal segment} -60 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rsil.sym} 520 900 0 0 {name=R13
model=rsil
w=2u
l=27.6u
b=0
m=1
body=vssa
spiceprefix=X}
C {devices/lab_pin.sym} 520 870 0 0 {name=l_R13_P lab=n12}
C {devices/lab_pin.sym} 520 930 0 0 {name=l_R13_M lab=t13}
T {equal segment} 460 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rsil.sym} 1040 900 0 0 {name=R14
model=rsil
w=2u
l=27.6u
b=0
m=1
body=vssa
spiceprefix=X}
C {devices/lab_pin.sym} 1040 870 0 0 {name=l_R14_P lab=t13}
C {devices/lab_pin.sym} 1040 930 0 0 {name=l_R14_M lab=n14}
T {equal segment} 980 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rsil.sym} 1560 900 0 0 {name=R15
model=rsil
w=2u
l=27.6u
b=0
m=1
body=vssa
spiceprefix=X}
C {devices/lab_pin.sym} 1560 870 0 0 {name=l_R15_P lab=n14}
C {devices/lab_pin.sym} 1560 930 0 0 {name=l_R15_M lab=n15}
T {equal segment} 1500 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rsil.sym} 2080 900 0 0 {name=R16
model=rsil
w=2u
l=27.6u
b=0
m=1
body=vssa
spiceprefix=X}
C {devices/lab_pin.sym} 2080 870 0 0 {name=l_R16_P lab=n15}
C {devices/lab_pin.sym} 2080 930 0 0 {name=l_R16_M lab=top}
T {equal segment} 2020 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CD3
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l_CD3_c0 lab=t3}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l_CD3_c1 lab=vssa}
T {about 0.5 pF, holds the tap against the kick} -60 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 520 1200 0 0 {name=CD5
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 520 1170 0 0 {name=l_CD5_c0 lab=t5}
C {devices/lab_pin.sym} 520 1230 0 0 {name=l_CD5_c1 lab=vssa}
T {about 0.5 pF, holds the tap against the kick} 460 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1040 1200 0 0 {name=CD7
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1040 1170 0 0 {name=l_CD7_c0 lab=t7}
C {devices/lab_pin.sym} 1040 1230 0 0 {name=l_CD7_c1 lab=vssa}
T {about 0.5 pF, holds the tap against the kick} 980 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1560 1200 0 0 {name=CD9
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1560 1170 0 0 {name=l_CD9_c0 lab=t9}
C {devices/lab_pin.sym} 1560 1230 0 0 {name=l_CD9_c1 lab=vssa}
T {about 0.5 pF, holds the tap against the kick} 1500 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2080 1200 0 0 {name=CD11
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2080 1170 0 0 {name=l_CD11_c0 lab=t11}
C {devices/lab_pin.sym} 2080 1230 0 0 {name=l_CD11_c1 lab=vssa}
T {about 0.5 pF, holds the tap against the kick} 2020 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=CD13
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l_CD13_c0 lab=t13}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l_CD13_c1 lab=vssa}
T {about 0.5 pF, holds the tap against the kick} -60 1560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 520 1500 0 0 {name=CW3
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 520 1470 0 0 {name=l_CW3_c0 lab=t3}
C {devices/lab_pin.sym} 520 1530 0 0 {name=l_CW3_c1 lab=vssa}
T {route to two comparators} 460 1560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 1040 1500 0 0 {name=CW5
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 1040 1470 0 0 {name=l_CW5_c0 lab=t5}
C {devices/lab_pin.sym} 1040 1530 0 0 {name=l_CW5_c1 lab=vssa}
T {route to two comparators} 980 1560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 1560 1500 0 0 {name=CW7
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 1560 1470 0 0 {name=l_CW7_c0 lab=t7}
C {devices/lab_pin.sym} 1560 1530 0 0 {name=l_CW7_c1 lab=vssa}
T {route to two comparators} 1500 1560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 2080 1500 0 0 {name=CW9
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 2080 1470 0 0 {name=l_CW9_c0 lab=t9}
C {devices/lab_pin.sym} 2080 1530 0 0 {name=l_CW9_c1 lab=vssa}
T {route to two comparators} 2020 1560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=CW11
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l_CW11_c0 lab=t11}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l_CW11_c1 lab=vssa}
T {route to two comparators} -60 1860 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 520 1800 0 0 {name=CW13
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 520 1770 0 0 {name=l_CW13_c0 lab=t13}
C {devices/lab_pin.sym} 520 1830 0 0 {name=l_CW13_c1 lab=vssa}
T {route to two comparators} 460 1860 0 0 0.2 0.2 {layer=8}
