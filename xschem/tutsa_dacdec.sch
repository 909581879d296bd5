v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tutsa_dacdec} -600 -260 0 0 0.4 0.4 {}
C {devices/ipin.sym} -600 -160 0 0 {name=p_c1 lab=c1}
C {devices/ipin.sym} -600 -130 0 0 {name=p_c2 lab=c2}
C {devices/ipin.sym} -600 -100 0 0 {name=p_c3 lab=c3}
C {devices/ipin.sym} -600 -70 0 0 {name=p_c4 lab=c4}
C {devices/ipin.sym} -600 -40 0 0 {name=p_c5 lab=c5}
C {devices/ipin.sym} -600 -10 0 0 {name=p_c6 lab=c6}
C {devices/ipin.sym} -600 20 0 0 {name=p_cal lab=cal}
C {devices/opin.sym} -600 50 0 0 {name=p_code0 lab=code0}
C {devices/opin.sym} -600 80 0 0 {name=p_code1 lab=code1}
C {devices/opin.sym} -600 110 0 0 {name=p_code2 lab=code2}
C {devices/opin.sym} -600 140 0 0 {name=p_sp1 lab=sp1}
C {devices/opin.sym} -600 170 0 0 {name=p_sn1 lab=sn1}
C {devices/opin.sym} -600 200 0 0 {name=p_sz1 lab=sz1}
C {devices/opin.sym} -600 230 0 0 {name=p_sp2 lab=sp2}
C {devices/opin.sym} -600 260 0 0 {name=p_sn2 lab=sn2}
C {devices/opin.sym} -600 290 0 0 {name=p_sz2 lab=sz2}
C {devices/opin.sym} -600 320 0 0 {name=p_sp3 lab=sp3}
C {devices/opin.sym} -600 350 0 0 {name=p_sn3 lab=sn3}
C {devices/opin.sym} -600 380 0 0 {name=p_sz3 lab=sz3}
C {devices/iopin.sym} -600 410 0 0 {name=p_vdda lab=vdda}
C {devices/iopin.sym} -600 440 0 0 {name=p_vssa lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MI1N
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l_MI1N_D lab=c1b}
C {devices/lab_pin.sym} -20 0 0 1 {name=l_MI1N_G lab=c1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l_MI1N_S lab=vssa}
C {devices/lab_pin.sym} 20 0 0 0 {name=l_MI1N_B lab=vssa}
T {input complement} -60 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MI1P
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 30 0 0 {name=l_MI1P_D lab=c1b}
C {devices/lab_pin.sym} 500 0 0 1 {name=l_MI1P_G lab=c1}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l_MI1P_S lab=vdda}
C {devices/lab_pin.sym} 540 0 0 0 {name=l_MI1P_B lab=vdda}
T {input complement} 460 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MI2N
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l_MI2N_D lab=c2b}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l_MI2N_G lab=c2}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l_MI2N_S lab=vssa}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l_MI2N_B lab=vssa}
T {input complement} 980 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MI2P
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l_MI2P_D lab=c2b}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l_MI2P_G lab=c2}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l_MI2P_S lab=vdda}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l_MI2P_B lab=vdda}
T {input complement} 1500 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=MI3N
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l_MI3N_D lab=c3b}
C {devices/lab_pin.sym} 2060 0 0 1 {name=l_MI3N_G lab=c3}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l_MI3N_S lab=vssa}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l_MI3N_B lab=vssa}
T {input complement} 2020 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MI3P
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l_MI3P_D lab=c3b}
C {devices/lab_pin.sym} -20 300 0 1 {name=l_MI3P_G lab=c3}
C {devices/lab_pin.sym} 20 270 0 0 {name=l_MI3P_S lab=vdda}
C {devices/lab_pin.sym} 20 300 0 0 {name=l_MI3P_B lab=vdda}
T {input complement} -60 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 300 0 0 {name=MI4N
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 0 {name=l_MI4N_D lab=c4b}
C {devices/lab_pin.sym} 500 300 0 1 {name=l_MI4N_G lab=c4}
C {devices/lab_pin.sym} 540 330 0 0 {name=l_MI4N_S lab=vssa}
C {devices/lab_pin.sym} 540 300 0 0 {name=l_MI4N_B lab=vssa}
T {input complement} 460 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 300 0 0 {name=MI4P
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 330 0 0 {name=l_MI4P_D lab=c4b}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l_MI4P_G lab=c4}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l_MI4P_S lab=vdda}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l_MI4P_B lab=vdda}
T {input complement} 980 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 300 0 0 {name=MI5N
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 270 0 0 {name=l_MI5N_D lab=c5b}
C {devices/lab_pin.sym} 1540 300 0 1 {name=l_MI5N_G lab=c5}
C {devices/lab_pin.sym} 1580 330 0 0 {name=l_MI5N_S lab=vssa}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l_MI5N_B lab=vssa}
T {input complement} 1500 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 300 0 0 {name=MI5P
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l_MI5P_D lab=c5b}
C {devices/lab_pin.sym} 2060 300 0 1 {name=l_MI5P_G lab=c5}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l_MI5P_S lab=vdda}
C {devices/lab_pin.sym} 2100 300 0 0 {name=l_MI5P_B lab=vdda}
T {input complement} 2020 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MI6N
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l_MI6N_D lab=c6b}
C {devices/lab_pin.sym} -20 600 0 1 {name=l_MI6N_G lab=c6}
C {devices/lab_pin.sym} 20 630 0 0 {name=l_MI6N_S lab=vssa}
C {devices/lab_pin.sym} 20 600 0 0 {name=l_MI6N_B lab=vssa}
T {input complement} -60 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=MI6P
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 630 0 0 {name=l_MI6P_D lab=c6b}
C {devices/lab_pin.sym} 500 600 0 1 {name=l_MI6P_G lab=c6}
C {devices/lab_pin.sym} 540 570 0 0 {name=l_MI6P_S lab=vdda}
C {devices/lab_pin.sym} 540 600 0 0 {name=l_MI6P_B lab=vdda}
T {input complement} 460 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MICN
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 570 0 0 {name=l_MICN_D lab=calb}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l_MICN_G lab=cal}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l_MICN_S lab=vssa}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l_MICN_B lab=vssa}
T {input complement} 980 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 600 0 0 {name=MICP
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l_MICP_D lab=calb}
C {devices/lab_pin.sym} 1540 600 0 1 {name=l_MICP_G lab=cal}
C {devices/lab_pin.sym} 1580 570 0 0 {name=l_MICP_S lab=vdda}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l_MICP_B lab=vdda}
T {input complement} 1500 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 600 0 0 {name=MK2N
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l_MK2N_D lab=code2}
C {devices/lab_pin.sym} 2060 600 0 1 {name=l_MK2N_G lab=c4b}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l_MK2N_S lab=vssa}
C {devices/lab_pin.sym} 2100 600 0 0 {name=l_MK2N_B lab=vssa}
T {drives the code output} 2020 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MK2P
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l_MK2P_D lab=code2}
C {devices/lab_pin.sym} -20 900 0 1 {name=l_MK2P_G lab=c4b}
C {devices/lab_pin.sym} 20 870 0 0 {name=l_MK2P_S lab=vdda}
C {devices/lab_pin.sym} 20 900 0 0 {name=l_MK2P_B lab=vdda}
T {drives the code output} -60 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 900 0 0 {name=MA1N1
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 870 0 0 {name=l_MA1N1_D lab=k1b}
C {devices/lab_pin.sym} 500 900 0 1 {name=l_MA1N1_G lab=c2}
C {devices/lab_pin.sym} 540 930 0 0 {name=l_MA1N1_S lab=a1n}
C {devices/lab_pin.sym} 540 900 0 0 {name=l_MA1N1_B lab=vssa}
T {and branch, two in series} 460 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 900 0 0 {name=MA1N2
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 870 0 0 {name=l_MA1N2_D lab=a1n}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l_MA1N2_G lab=c4b}
C {devices/lab_pin.sym} 1060 930 0 0 {name=l_MA1N2_S lab=vssa}
C {devices/lab_pin.sym} 1060 900 0 0 {name=l_MA1N2_B lab=vssa}
T {and branch} 980 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 900 0 0 {name=MA1N3
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 870 0 0 {name=l_MA1N3_D lab=k1b}
C {devices/lab_pin.sym} 1540 900 0 1 {name=l_MA1N3_G lab=c6}
C {devices/lab_pin.sym} 1580 930 0 0 {name=l_MA1N3_S lab=vssa}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l_MA1N3_B lab=vssa}
T {or branch} 1500 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 900 0 0 {name=MA1P1
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 930 0 0 {name=l_MA1P1_D lab=a1p}
C {devices/lab_pin.sym} 2060 900 0 1 {name=l_MA1P1_G lab=c2}
C {devices/lab_pin.sym} 2100 870 0 0 {name=l_MA1P1_S lab=vdda}
C {devices/lab_pin.sym} 2100 900 0 0 {name=l_MA1P1_B lab=vdda}
T {two in series} 2020 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MA1P2
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l_MA1P2_D lab=a1p}
C {devices/lab_pin.sym} -20 1200 0 1 {name=l_MA1P2_G lab=c4b}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l_MA1P2_S lab=vdda}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l_MA1P2_B lab=vdda}
T {two in series} -60 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1200 0 0 {name=MA1P3
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 1230 0 0 {name=l_MA1P3_D lab=k1b}
C {devices/lab_pin.sym} 500 1200 0 1 {name=l_MA1P3_G lab=c6}
C {devices/lab_pin.sym} 540 1170 0 0 {name=l_MA1P3_S lab=a1p}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l_MA1P3_B lab=vdda}
T {two in series} 460 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=MK1N
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 1170 0 0 {name=l_MK1N_D lab=code1}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l_MK1N_G lab=k1b}
C {devices/lab_pin.sym} 1060 1230 0 0 {name=l_MK1N_S lab=vssa}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l_MK1N_B lab=vssa}
T {drives the code output} 980 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1200 0 0 {name=MK1P
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 1230 0 0 {name=l_MK1P_D lab=code1}
C {devices/lab_pin.sym} 1540 1200 0 1 {name=l_MK1P_G lab=k1b}
C {devices/lab_pin.sym} 1580 1170 0 0 {name=l_MK1P_S lab=vdda}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l_MK1P_B lab=vdda}
T {drives the code output} 1500 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1200 0 0 {name=MA0N1
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 1170 0 0 {name=l_MA0N1_D lab=k0b}
C {devices/lab_pin.sym} 2060 1200 0 1 {name=l_MA0N1_G lab=c1}
C {devices/lab_pin.sym} 2100 1230 0 0 {name=l_MA0N1_S lab=a0n0}
C {devices/lab_pin.sym} 2100 1200 0 0 {name=l_MA0N1_B lab=vssa}
T {and branch, two in series} 2020 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MA0N2
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l_MA0N2_D lab=a0n0}
C {devices/lab_pin.sym} -20 1500 0 1 {name=l_MA0N2_G lab=c2b}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l_MA0N2_S lab=vssa}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l_MA0N2_B lab=vssa}
T {and branch} -60 1560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1500 0 0 {name=MA0N3
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 1470 0 0 {name=l_MA0N3_D lab=k0b}
C {devices/lab_pin.sym} 500 1500 0 1 {name=l_MA0N3_G lab=c3}
C {devices/lab_pin.sym} 540 1530 0 0 {name=l_MA0N3_S lab=a0n1}
C {devices/lab_pin.sym} 540 1500 0 0 {name=l_MA0N3_B lab=vssa}
T {and branch, two in series} 460 1560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1500 0 0 {name=MA0N4
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 1470 0 0 {name=l_MA0N4_D lab=a0n1}
C {devices/lab_pin.sym} 1020 1500 0 1 {name=l_MA0N4_G lab=c4b}
C {devices/lab_pin.sym} 1060 1530 0 0 {name=l_MA0N4_S lab=vssa}
C {devices/lab_pin.sym} 1060 1500 0 0 {name=l_MA0N4_B lab=vssa}
T {and branch} 980 1560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1500 0 0 {name=MA0N5
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 1470 0 0 {name=l_MA0N5_D lab=k0b}
C {devices/lab_pin.sym} 1540 1500 0 1 {name=l_MA0N5_G lab=c5}
C {devices/lab_pin.sym} 1580 1530 0 0 {name=l_MA0N5_S lab=a0n2}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l_MA0N5_B lab=vssa}
T {and branch, two in series} 1500 1560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1500 0 0 {name=MA0N6
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 1470 0 0 {name=l_MA0N6_D lab=a0n2}
C {devices/lab_pin.sym} 2060 1500 0 1 {name=l_MA0N6_G lab=c6b}
C {devices/lab_pin.sym} 2100 1530 0 0 {name=l_MA0N6_S lab=vssa}
C {devices/lab_pin.sym} 2100 1500 0 0 {name=l_MA0N6_B lab=vssa}
T {and branch} 2020 1560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MA0P1
w=1.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l_MA0P1_D lab=a0p0}
C {devices/lab_pin.sym} -20 1800 0 1 {name=l_MA0P1_G lab=c1}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l_MA0P1_S lab=vdda}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l_MA0P1_B lab=vdda}
T {three in series} -60 1860 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1800 0 0 {name=MA0P2
w=1.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 1830 0 0 {name=l_MA0P2_D lab=a0p0}
C {devices/lab_pin.sym} 500 1800 0 1 {name=l_MA0P2_G lab=c2b}
C {devices/lab_pin.sym} 540 1770 0 0 {name=l_MA0P2_S lab=vdda}
C {devices/lab_pin.sym} 540 1800 0 0 {name=l_MA0P2_B lab=vdda}
T {three in series} 460 1860 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1800 0 0 {name=MA0P3
w=1.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 1830 0 0 {name=l_MA0P3_D lab=a0p1}
C {devices/lab_pin.sym} 1020 1800 0 1 {name=l_MA0P3_G lab=c3}
C {devices/lab_pin.sym} 1060 1770 0 0 {name=l_MA0P3_S lab=a0p0}
C {devices/lab_pin.sym} 1060 1800 0 0 {name=l_MA0P3_B lab=vdda}
T {three in series} 980 1860 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1800 0 0 {name=MA0P4
w=1.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 1830 0 0 {name=l_MA0P4_D lab=a0p1}
C {devices/lab_pin.sym} 1540 1800 0 1 {name=l_MA0P4_G lab=c4b}
C {devices/lab_pin.sym} 1580 1770 0 0 {name=l_MA0P4_S lab=a0p0}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l_MA0P4_B lab=vdda}
T {three in series} 1500 1860 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1800 0 0 {name=MA0P5
w=1.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 1830 0 0 {name=l_MA0P5_D lab=k0b}
C {devices/lab_pin.sym} 2060 1800 0 1 {name=l_MA0P5_G lab=c5}
C {devices/lab_pin.sym} 2100 1770 0 0 {name=l_MA0P5_S lab=a0p1}
C {devices/lab_pin.sym} 2100 1800 0 0 {name=l_MA0P5_B lab=vdda}
T {three in series} 2020 1860 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MA0P6
w=1.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l_MA0P6_D lab=k0b}
C {devices/lab_pin.sym} -20 2100 0 1 {name=l_MA0P6_G lab=c6b}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l_MA0P6_S lab=a0p1}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l_MA0P6_B lab=vdda}
T {three in series} -60 2160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2100 0 0 {name=MK0N
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 2070 0 0 {name=l_MK0N_D lab=code0}
C {devices/lab_pin.sym} 500 2100 0 1 {name=l_MK0N_G lab=k0b}
C {devices/lab_pin.sym} 540 2130 0 0 {name=l_MK0N_S lab=vssa}
C {devices/lab_pin.sym} 540 2100 0 0 {name=l_MK0N_B lab=vssa}
T {drives the code output} 460 2160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2100 0 0 {name=MK0P
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 2130 0 0 {name=l_MK0P_D lab=code0}
C {devices/lab_pin.sym} 1020 2100 0 1 {name=l_MK0P_G lab=k0b}
C {devices/lab_pin.sym} 1060 2070 0 0 {name=l_MK0P_S lab=vdda}
C {devices/lab_pin.sym} 1060 2100 0 0 {name=l_MK0P_B lab=vdda}
T {drives the code output} 980 2160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2100 0 0 {name=MP1GN1
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 2070 0 0 {name=l_MP1GN1_D lab=sp1b}
C {devices/lab_pin.sym} 1540 2100 0 1 {name=l_MP1GN1_G lab=c4}
C {devices/lab_pin.sym} 1580 2130 0 0 {name=l_MP1GN1_S lab=vssa}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l_MP1GN1_B lab=vssa}
T {parallel pull-down} 1500 2160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 2100 0 0 {name=MP1GN2
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 2070 0 0 {name=l_MP1GN2_D lab=sp1b}
C {devices/lab_pin.sym} 2060 2100 0 1 {name=l_MP1GN2_G lab=cal}
C {devices/lab_pin.sym} 2100 2130 0 0 {name=l_MP1GN2_S lab=vssa}
C {devices/lab_pin.sym} 2100 2100 0 0 {name=l_MP1GN2_B lab=vssa}
T {parallel pull-down} 2020 2160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MP1GP1
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l_MP1GP1_D lab=p1gp}
C {devices/lab_pin.sym} -20 2400 0 1 {name=l_MP1GP1_G lab=c4}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l_MP1GP1_S lab=vdda}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l_MP1GP1_B lab=vdda}
T {two in series} -60 2460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2400 0 0 {name=MP1GP2
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 2430 0 0 {name=l_MP1GP2_D lab=sp1b}
C {devices/lab_pin.sym} 500 2400 0 1 {name=l_MP1GP2_G lab=cal}
C {devices/lab_pin.sym} 540 2370 0 0 {name=l_MP1GP2_S lab=p1gp}
C {devices/lab_pin.sym} 540 2400 0 0 {name=l_MP1GP2_B lab=vdda}
T {two in series} 460 2460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2400 0 0 {name=MP1ON
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 2370 0 0 {name=l_MP1ON_D lab=sp1}
C {devices/lab_pin.sym} 1020 2400 0 1 {name=l_MP1ON_G lab=sp1b}
C {devices/lab_pin.sym} 1060 2430 0 0 {name=l_MP1ON_S lab=vssa}
C {devices/lab_pin.sym} 1060 2400 0 0 {name=l_MP1ON_B lab=vssa}
T {drives the bus switch logic and its route} 980 2460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2400 0 0 {name=MP1OP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 2430 0 0 {name=l_MP1OP_D lab=sp1}
C {devices/lab_pin.sym} 1540 2400 0 1 {name=l_MP1OP_G lab=sp1b}
C {devices/lab_pin.sym} 1580 2370 0 0 {name=l_MP1OP_S lab=vdda}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l_MP1OP_B lab=vdda}
T {drives the bus switch logic and its route} 1500 2460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 2400 0 0 {name=MN1GN1
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 2370 0 0 {name=l_MN1GN1_D lab=n1g0}
C {devices/lab_pin.sym} 2060 2400 0 1 {name=l_MN1GN1_G lab=calb}
C {devices/lab_pin.sym} 2100 2430 0 0 {name=l_MN1GN1_S lab=vssa}
C {devices/lab_pin.sym} 2100 2400 0 0 {name=l_MN1GN1_B lab=vssa}
T {3 in series} 2020 2460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=MN1GN2
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l_MN1GN2_D lab=n1g1}
C {devices/lab_pin.sym} -20 2700 0 1 {name=l_MN1GN2_G lab=c3b}
C {devices/lab_pin.sym} 20 2730 0 0 {name=l_MN1GN2_S lab=n1g0}
C {devices/lab_pin.sym} 20 2700 0 0 {name=l_MN1GN2_B lab=vssa}
T {3 in series} -60 2760 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2700 0 0 {name=MN1GN3
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 2670 0 0 {name=l_MN1GN3_D lab=sn1b}
C {devices/lab_pin.sym} 500 2700 0 1 {name=l_MN1GN3_G lab=c4b}
C {devices/lab_pin.sym} 540 2730 0 0 {name=l_MN1GN3_S lab=n1g1}
C {devices/lab_pin.sym} 540 2700 0 0 {name=l_MN1GN3_B lab=vssa}
T {3 in series} 460 2760 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2700 0 0 {name=MN1GP1
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 2730 0 0 {name=l_MN1GP1_D lab=sn1b}
C {devices/lab_pin.sym} 1020 2700 0 1 {name=l_MN1GP1_G lab=c4b}
C {devices/lab_pin.sym} 1060 2670 0 0 {name=l_MN1GP1_S lab=vdda}
C {devices/lab_pin.sym} 1060 2700 0 0 {name=l_MN1GP1_B lab=vdda}
T {parallel pull-up} 980 2760 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2700 0 0 {name=MN1GP2
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 2730 0 0 {name=l_MN1GP2_D lab=sn1b}
C {devices/lab_pin.sym} 1540 2700 0 1 {name=l_MN1GP2_G lab=c3b}
C {devices/lab_pin.sym} 1580 2670 0 0 {name=l_MN1GP2_S lab=vdda}
C {devices/lab_pin.sym} 1580 2700 0 0 {name=l_MN1GP2_B lab=vdda}
T {parallel pull-up} 1500 2760 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 2700 0 0 {name=MN1GP3
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 2730 0 0 {name=l_MN1GP3_D lab=sn1b}
C {devices/lab_pin.sym} 2060 2700 0 1 {name=l_MN1GP3_G lab=calb}
C {devices/lab_pin.sym} 2100 2670 0 0 {name=l_MN1GP3_S lab=vdda}
C {devices/lab_pin.sym} 2100 2700 0 0 {name=l_MN1GP3_B lab=vdda}
T {parallel pull-up} 2020 2760 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MN1ON
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 0 0 {name=l_MN1ON_D lab=sn1}
C {devices/lab_pin.sym} -20 3000 0 1 {name=l_MN1ON_G lab=sn1b}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l_MN1ON_S lab=vssa}
C {devices/lab_pin.sym} 20 3000 0 0 {name=l_MN1ON_B lab=vssa}
T {drives the bus switch logic and its route} -60 3060 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3000 0 0 {name=MN1OP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 3030 0 0 {name=l_MN1OP_D lab=sn1}
C {devices/lab_pin.sym} 500 3000 0 1 {name=l_MN1OP_G lab=sn1b}
C {devices/lab_pin.sym} 540 2970 0 0 {name=l_MN1OP_S lab=vdda}
C {devices/lab_pin.sym} 540 3000 0 0 {name=l_MN1OP_B lab=vdda}
T {drives the bus switch logic and its route} 460 3060 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3000 0 0 {name=MZ1GN1
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 2970 0 0 {name=l_MZ1GN1_D lab=z1g0}
C {devices/lab_pin.sym} 1020 3000 0 1 {name=l_MZ1GN1_G lab=calb}
C {devices/lab_pin.sym} 1060 3030 0 0 {name=l_MZ1GN1_S lab=vssa}
C {devices/lab_pin.sym} 1060 3000 0 0 {name=l_MZ1GN1_B lab=vssa}
T {3 in series} 980 3060 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3000 0 0 {name=MZ1GN2
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 2970 0 0 {name=l_MZ1GN2_D lab=z1g1}
C {devices/lab_pin.sym} 1540 3000 0 1 {name=l_MZ1GN2_G lab=c4b}
C {devices/lab_pin.sym} 1580 3030 0 0 {name=l_MZ1GN2_S lab=z1g0}
C {devices/lab_pin.sym} 1580 3000 0 0 {name=l_MZ1GN2_B lab=vssa}
T {3 in series} 1500 3060 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 3000 0 0 {name=MZ1GN3
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 2970 0 0 {name=l_MZ1GN3_D lab=sz1b}
C {devices/lab_pin.sym} 2060 3000 0 1 {name=l_MZ1GN3_G lab=c3}
C {devices/lab_pin.sym} 2100 3030 0 0 {name=l_MZ1GN3_S lab=z1g1}
C {devices/lab_pin.sym} 2100 3000 0 0 {name=l_MZ1GN3_B lab=vssa}
T {3 in series} 2020 3060 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3300 0 0 {name=MZ1GP1
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 3330 0 0 {name=l_MZ1GP1_D lab=sz1b}
C {devices/lab_pin.sym} -20 3300 0 1 {name=l_MZ1GP1_G lab=c3}
C {devices/lab_pin.sym} 20 3270 0 0 {name=l_MZ1GP1_S lab=vdda}
C {devices/lab_pin.sym} 20 3300 0 0 {name=l_MZ1GP1_B lab=vdda}
T {parallel pull-up} -60 3360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3300 0 0 {name=MZ1GP2
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 3330 0 0 {name=l_MZ1GP2_D lab=sz1b}
C {devices/lab_pin.sym} 500 3300 0 1 {name=l_MZ1GP2_G lab=c4b}
C {devices/lab_pin.sym} 540 3270 0 0 {name=l_MZ1GP2_S lab=vdda}
C {devices/lab_pin.sym} 540 3300 0 0 {name=l_MZ1GP2_B lab=vdda}
T {parallel pull-up} 460 3360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3300 0 0 {name=MZ1GP3
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 3330 0 0 {name=l_MZ1GP3_D lab=sz1b}
C {devices/lab_pin.sym} 1020 3300 0 1 {name=l_MZ1GP3_G lab=calb}
C {devices/lab_pin.sym} 1060 3270 0 0 {name=l_MZ1GP3_S lab=vdda}
C {devices/lab_pin.sym} 1060 3300 0 0 {name=l_MZ1GP3_B lab=vdda}
T {parallel pull-up} 980 3360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3300 0 0 {name=MZ1ON
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 3270 0 0 {name=l_MZ1ON_D lab=sz1}
C {devices/lab_pin.sym} 1540 3300 0 1 {name=l_MZ1ON_G lab=sz1b}
C {devices/lab_pin.sym} 1580 3330 0 0 {name=l_MZ1ON_S lab=vssa}
C {devices/lab_pin.sym} 1580 3300 0 0 {name=l_MZ1ON_B lab=vssa}
T {drives the bus switch logic and its route} 1500 3360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 3300 0 0 {name=MZ1OP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 3330 0 0 {name=l_MZ1OP_D lab=sz1}
C {devices/lab_pin.sym} 2060 3300 0 1 {name=l_MZ1OP_G lab=sz1b}
C {devices/lab_pin.sym} 2100 3270 0 0 {name=l_MZ1OP_S lab=vdda}
C {devices/lab_pin.sym} 2100 3300 0 0 {name=l_MZ1OP_B lab=vdda}
T {drives the bus switch logic and its route} 2020 3360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3600 0 0 {name=MP2GN1
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 3570 0 0 {name=l_MP2GN1_D lab=p2g0}
C {devices/lab_pin.sym} -20 3600 0 1 {name=l_MP2GN1_G lab=calb}
C {devices/lab_pin.sym} 20 3630 0 0 {name=l_MP2GN1_S lab=vssa}
C {devices/lab_pin.sym} 20 3600 0 0 {name=l_MP2GN1_B lab=vssa}
T {2 in series} -60 3660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3600 0 0 {name=MP2GN2
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 3570 0 0 {name=l_MP2GN2_D lab=sp2b}
C {devices/lab_pin.sym} 500 3600 0 1 {name=l_MP2GN2_G lab=c5}
C {devices/lab_pin.sym} 540 3630 0 0 {name=l_MP2GN2_S lab=p2g0}
C {devices/lab_pin.sym} 540 3600 0 0 {name=l_MP2GN2_B lab=vssa}
T {2 in series} 460 3660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3600 0 0 {name=MP2GP1
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 3630 0 0 {name=l_MP2GP1_D lab=sp2b}
C {devices/lab_pin.sym} 1020 3600 0 1 {name=l_MP2GP1_G lab=c5}
C {devices/lab_pin.sym} 1060 3570 0 0 {name=l_MP2GP1_S lab=vdda}
C {devices/lab_pin.sym} 1060 3600 0 0 {name=l_MP2GP1_B lab=vdda}
T {parallel pull-up} 980 3660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 3600 0 0 {name=MP2GP2
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 3630 0 0 {name=l_MP2GP2_D lab=sp2b}
C {devices/lab_pin.sym} 1540 3600 0 1 {name=l_MP2GP2_G lab=calb}
C {devices/lab_pin.sym} 1580 3570 0 0 {name=l_MP2GP2_S lab=vdda}
C {devices/lab_pin.sym} 1580 3600 0 0 {name=l_MP2GP2_B lab=vdda}
T {parallel pull-up} 1500 3660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 3600 0 0 {name=MP2ON
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 3570 0 0 {name=l_MP2ON_D lab=sp2}
C {devices/lab_pin.sym} 2060 3600 0 1 {name=l_MP2ON_G lab=sp2b}
C {devices/lab_pin.sym} 2100 3630 0 0 {name=l_MP2ON_S lab=vssa}
C {devices/lab_pin.sym} 2100 3600 0 0 {name=l_MP2ON_B lab=vssa}
T {drives the bus switch logic and its route} 2020 3660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3900 0 0 {name=MP2OP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 3930 0 0 {name=l_MP2OP_D lab=sp2}
C {devices/lab_pin.sym} -20 3900 0 1 {name=l_MP2OP_G lab=sp2b}
C {devices/lab_pin.sym} 20 3870 0 0 {name=l_MP2OP_S lab=vdda}
C {devices/lab_pin.sym} 20 3900 0 0 {name=l_MP2OP_B lab=vdda}
T {drives the bus switch logic and its route} -60 3960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3900 0 0 {name=MN2GN1
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 3870 0 0 {name=l_MN2GN1_D lab=n2g0}
C {devices/lab_pin.sym} 500 3900 0 1 {name=l_MN2GN1_G lab=calb}
C {devices/lab_pin.sym} 540 3930 0 0 {name=l_MN2GN1_S lab=vssa}
C {devices/lab_pin.sym} 540 3900 0 0 {name=l_MN2GN1_B lab=vssa}
T {3 in series} 460 3960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3900 0 0 {name=MN2GN2
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 3870 0 0 {name=l_MN2GN2_D lab=n2g1}
C {devices/lab_pin.sym} 1020 3900 0 1 {name=l_MN2GN2_G lab=c2b}
C {devices/lab_pin.sym} 1060 3930 0 0 {name=l_MN2GN2_S lab=n2g0}
C {devices/lab_pin.sym} 1060 3900 0 0 {name=l_MN2GN2_B lab=vssa}
T {3 in series} 980 3960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3900 0 0 {name=MN2GN3
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 3870 0 0 {name=l_MN2GN3_D lab=sn2b}
C {devices/lab_pin.sym} 1540 3900 0 1 {name=l_MN2GN3_G lab=c5b}
C {devices/lab_pin.sym} 1580 3930 0 0 {name=l_MN2GN3_S lab=n2g1}
C {devices/lab_pin.sym} 1580 3900 0 0 {name=l_MN2GN3_B lab=vssa}
T {3 in series} 1500 3960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 3900 0 0 {name=MN2GP1
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 3930 0 0 {name=l_MN2GP1_D lab=sn2b}
C {devices/lab_pin.sym} 2060 3900 0 1 {name=l_MN2GP1_G lab=c5b}
C {devices/lab_pin.sym} 2100 3870 0 0 {name=l_MN2GP1_S lab=vdda}
C {devices/lab_pin.sym} 2100 3900 0 0 {name=l_MN2GP1_B lab=vdda}
T {parallel pull-up} 2020 3960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4200 0 0 {name=MN2GP2
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 4230 0 0 {name=l_MN2GP2_D lab=sn2b}
C {devices/lab_pin.sym} -20 4200 0 1 {name=l_MN2GP2_G lab=c2b}
C {devices/lab_pin.sym} 20 4170 0 0 {name=l_MN2GP2_S lab=vdda}
C {devices/lab_pin.sym} 20 4200 0 0 {name=l_MN2GP2_B lab=vdda}
T {parallel pull-up} -60 4260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 4200 0 0 {name=MN2GP3
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 4230 0 0 {name=l_MN2GP3_D lab=sn2b}
C {devices/lab_pin.sym} 500 4200 0 1 {name=l_MN2GP3_G lab=calb}
C {devices/lab_pin.sym} 540 4170 0 0 {name=l_MN2GP3_S lab=vdda}
C {devices/lab_pin.sym} 540 4200 0 0 {name=l_MN2GP3_B lab=vdda}
T {parallel pull-up} 460 4260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 4200 0 0 {name=MN2ON
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 4170 0 0 {name=l_MN2ON_D lab=sn2}
C {devices/lab_pin.sym} 1020 4200 0 1 {name=l_MN2ON_G lab=sn2b}
C {devices/lab_pin.sym} 1060 4230 0 0 {name=l_MN2ON_S lab=vssa}
C {devices/lab_pin.sym} 1060 4200 0 0 {name=l_MN2ON_B lab=vssa}
T {drives the bus switch logic and its route} 980 4260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 4200 0 0 {name=MN2OP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 4230 0 0 {name=l_MN2OP_D lab=sn2}
C {devices/lab_pin.sym} 1540 4200 0 1 {name=l_MN2OP_G lab=sn2b}
C {devices/lab_pin.sym} 1580 4170 0 0 {name=l_MN2OP_S lab=vdda}
C {devices/lab_pin.sym} 1580 4200 0 0 {name=l_MN2OP_B lab=vdda}
T {drives the bus switch logic and its route} 1500 4260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 4200 0 0 {name=MZ2GN1
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 4170 0 0 {name=l_MZ2GN1_D lab=sz2b}
C {devices/lab_pin.sym} 2060 4200 0 1 {name=l_MZ2GN1_G lab=c2}
C {devices/lab_pin.sym} 2100 4230 0 0 {name=l_MZ2GN1_S lab=z2gn}
C {devices/lab_pin.sym} 2100 4200 0 0 {name=l_MZ2GN1_B lab=vssa}
T {and branch, two in series} 2020 4260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4500 0 0 {name=MZ2GN2
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 4470 0 0 {name=l_MZ2GN2_D lab=z2gn}
C {devices/lab_pin.sym} -20 4500 0 1 {name=l_MZ2GN2_G lab=c5b}
C {devices/lab_pin.sym} 20 4530 0 0 {name=l_MZ2GN2_S lab=vssa}
C {devices/lab_pin.sym} 20 4500 0 0 {name=l_MZ2GN2_B lab=vssa}
T {and branch} -60 4560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4500 0 0 {name=MZ2GN3
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 4470 0 0 {name=l_MZ2GN3_D lab=sz2b}
C {devices/lab_pin.sym} 500 4500 0 1 {name=l_MZ2GN3_G lab=cal}
C {devices/lab_pin.sym} 540 4530 0 0 {name=l_MZ2GN3_S lab=vssa}
C {devices/lab_pin.sym} 540 4500 0 0 {name=l_MZ2GN3_B lab=vssa}
T {or branch} 460 4560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 4500 0 0 {name=MZ2GP1
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 4530 0 0 {name=l_MZ2GP1_D lab=z2gp}
C {devices/lab_pin.sym} 1020 4500 0 1 {name=l_MZ2GP1_G lab=c2}
C {devices/lab_pin.sym} 1060 4470 0 0 {name=l_MZ2GP1_S lab=vdda}
C {devices/lab_pin.sym} 1060 4500 0 0 {name=l_MZ2GP1_B lab=vdda}
T {two in series} 980 4560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 4500 0 0 {name=MZ2GP2
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 4530 0 0 {name=l_MZ2GP2_D lab=z2gp}
C {devices/lab_pin.sym} 1540 4500 0 1 {name=l_MZ2GP2_G lab=c5b}
C {devices/lab_pin.sym} 1580 4470 0 0 {name=l_MZ2GP2_S lab=vdda}
C {devices/lab_pin.sym} 1580 4500 0 0 {name=l_MZ2GP2_B lab=vdda}
T {two in series} 1500 4560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 4500 0 0 {name=MZ2GP3
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 4530 0 0 {name=l_MZ2GP3_D lab=sz2b}
C {devices/lab_pin.sym} 2060 4500 0 1 {name=l_MZ2GP3_G lab=cal}
C {devices/lab_pin.sym} 2100 4470 0 0 {name=l_MZ2GP3_S lab=z2gp}
C {devices/lab_pin.sym} 2100 4500 0 0 {name=l_MZ2GP3_B lab=vdda}
T {two in series} 2020 4560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4800 0 0 {name=MZ2ON
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 4770 0 0 {name=l_MZ2ON_D lab=sz2}
C {devices/lab_pin.sym} -20 4800 0 1 {name=l_MZ2ON_G lab=sz2b}
C {devices/lab_pin.sym} 20 4830 0 0 {name=l_MZ2ON_S lab=vssa}
C {devices/lab_pin.sym} 20 4800 0 0 {name=l_MZ2ON_B lab=vssa}
T {drives the bus switch logic and its route} -60 4860 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 4800 0 0 {name=MZ2OP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 4830 0 0 {name=l_MZ2OP_D lab=sz2}
C {devices/lab_pin.sym} 500 4800 0 1 {name=l_MZ2OP_G lab=sz2b}
C {devices/lab_pin.sym} 540 4770 0 0 {name=l_MZ2OP_S lab=vdda}
C {devices/lab_pin.sym} 540 4800 0 0 {name=l_MZ2OP_B lab=vdda}
T {drives the bus switch logic and its route} 460 4860 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 4800 0 0 {name=MP3GN1
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 4770 0 0 {name=l_MP3GN1_D lab=p3g0}
C {devices/lab_pin.sym} 1020 4800 0 1 {name=l_MP3GN1_G lab=calb}
C {devices/lab_pin.sym} 1060 4830 0 0 {name=l_MP3GN1_S lab=vssa}
C {devices/lab_pin.sym} 1060 4800 0 0 {name=l_MP3GN1_B lab=vssa}
T {2 in series} 980 4860 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 4800 0 0 {name=MP3GN2
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 4770 0 0 {name=l_MP3GN2_D lab=sp3b}
C {devices/lab_pin.sym} 1540 4800 0 1 {name=l_MP3GN2_G lab=c6}
C {devices/lab_pin.sym} 1580 4830 0 0 {name=l_MP3GN2_S lab=p3g0}
C {devices/lab_pin.sym} 1580 4800 0 0 {name=l_MP3GN2_B lab=vssa}
T {2 in series} 1500 4860 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 4800 0 0 {name=MP3GP1
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 4830 0 0 {name=l_MP3GP1_D lab=sp3b}
C {devices/lab_pin.sym} 2060 4800 0 1 {name=l_MP3GP1_G lab=c6}
C {devices/lab_pin.sym} 2100 4770 0 0 {name=l_MP3GP1_S lab=vdda}
C {devices/lab_pin.sym} 2100 4800 0 0 {name=l_MP3GP1_B lab=vdda}
T {parallel pull-up} 2020 4860 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5100 0 0 {name=MP3GP2
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 5130 0 0 {name=l_MP3GP2_D lab=sp3b}
C {devices/lab_pin.sym} -20 5100 0 1 {name=l_MP3GP2_G lab=calb}
C {devices/lab_pin.sym} 20 5070 0 0 {name=l_MP3GP2_S lab=vdda}
C {devices/lab_pin.sym} 20 5100 0 0 {name=l_MP3GP2_B lab=vdda}
T {parallel pull-up} -60 5160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 5100 0 0 {name=MP3ON
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 5070 0 0 {name=l_MP3ON_D lab=sp3}
C {devices/lab_pin.sym} 500 5100 0 1 {name=l_MP3ON_G lab=sp3b}
C {devices/lab_pin.sym} 540 5130 0 0 {name=l_MP3ON_S lab=vssa}
C {devices/lab_pin.sym} 540 5100 0 0 {name=l_MP3ON_B lab=vssa}
T {drives the bus switch logic and its route} 460 5160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 5100 0 0 {name=MP3OP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 5130 0 0 {name=l_MP3OP_D lab=sp3}
C {devices/lab_pin.sym} 1020 5100 0 1 {name=l_MP3OP_G lab=sp3b}
C {devices/lab_pin.sym} 1060 5070 0 0 {name=l_MP3OP_S lab=vdda}
C {devices/lab_pin.sym} 1060 5100 0 0 {name=l_MP3OP_B lab=vdda}
T {drives the bus switch logic and its route} 980 5160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 5100 0 0 {name=MN3GN1
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 5070 0 0 {name=l_MN3GN1_D lab=n3g0}
C {devices/lab_pin.sym} 1540 5100 0 1 {name=l_MN3GN1_G lab=calb}
C {devices/lab_pin.sym} 1580 5130 0 0 {name=l_MN3GN1_S lab=vssa}
C {devices/lab_pin.sym} 1580 5100 0 0 {name=l_MN3GN1_B lab=vssa}
T {3 in series} 1500 5160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 5100 0 0 {name=MN3GN2
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 5070 0 0 {name=l_MN3GN2_D lab=n3g1}
C {devices/lab_pin.sym} 2060 5100 0 1 {name=l_MN3GN2_G lab=c1b}
C {devices/lab_pin.sym} 2100 5130 0 0 {name=l_MN3GN2_S lab=n3g0}
C {devices/lab_pin.sym} 2100 5100 0 0 {name=l_MN3GN2_B lab=vssa}
T {3 in series} 2020 5160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5400 0 0 {name=MN3GN3
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 5370 0 0 {name=l_MN3GN3_D lab=sn3b}
C {devices/lab_pin.sym} -20 5400 0 1 {name=l_MN3GN3_G lab=c6b}
C {devices/lab_pin.sym} 20 5430 0 0 {name=l_MN3GN3_S lab=n3g1}
C {devices/lab_pin.sym} 20 5400 0 0 {name=l_MN3GN3_B lab=vssa}
T {3 in series} -60 5460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 5400 0 0 {name=MN3GP1
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 5430 0 0 {name=l_MN3GP1_D lab=sn3b}
C {devices/lab_pin.sym} 500 5400 0 1 {name=l_MN3GP1_G lab=c6b}
C {devices/lab_pin.sym} 540 5370 0 0 {name=l_MN3GP1_S lab=vdda}
C {devices/lab_pin.sym} 540 5400 0 0 {name=l_MN3GP1_B lab=vdda}
T {parallel pull-up} 460 5460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 5400 0 0 {name=MN3GP2
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 5430 0 0 {name=l_MN3GP2_D lab=sn3b}
C {devices/lab_pin.sym} 1020 5400 0 1 {name=l_MN3GP2_G lab=c1b}
C {devices/lab_pin.sym} 1060 5370 0 0 {name=l_MN3GP2_S lab=vdda}
C {devices/lab_pin.sym} 1060 5400 0 0 {name=l_MN3GP2_B lab=vdda}
T {parallel pull-up} 980 5460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 5400 0 0 {name=MN3GP3
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 5430 0 0 {name=l_MN3GP3_D lab=sn3b}
C {devices/lab_pin.sym} 1540 5400 0 1 {name=l_MN3GP3_G lab=calb}
C {devices/lab_pin.sym} 1580 5370 0 0 {name=l_MN3GP3_S lab=vdda}
C {devices/lab_pin.sym} 1580 5400 0 0 {name=l_MN3GP3_B lab=vdda}
T {parallel pull-up} 1500 5460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 5400 0 0 {name=MN3ON
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 5370 0 0 {name=l_MN3ON_D lab=sn3}
C {devices/lab_pin.sym} 2060 5400 0 1 {name=l_MN3ON_G lab=sn3b}
C {devices/lab_pin.sym} 2100 5430 0 0 {name=l_MN3ON_S lab=vssa}
C {devices/lab_pin.sym} 2100 5400 0 0 {name=l_MN3ON_B lab=vssa}
T {drives the bus switch logic and its route} 2020 5460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5700 0 0 {name=MN3OP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 5730 0 0 {name=l_MN3OP_D lab=sn3}
C {devices/lab_pin.sym} -20 5700 0 1 {name=l_MN3OP_G lab=sn3b}
C {devices/lab_pin.sym} 20 5670 0 0 {name=l_MN3OP_S lab=vdda}
C {devices/lab_pin.sym} 20 5700 0 0 {name=l_MN3OP_B lab=vdda}
T {drives the bus switch logic and its route} -60 5760 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 5700 0 0 {name=MZ3GN1
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 5670 0 0 {name=l_MZ3GN1_D lab=sz3b}
C {devices/lab_pin.sym} 500 5700 0 1 {name=l_MZ3GN1_G lab=c1}
C {devices/lab_pin.sym} 540 5730 0 0 {name=l_MZ3GN1_S lab=z3gn}
C {devices/lab_pin.sym} 540 5700 0 0 {name=l_MZ3GN1_B lab=vssa}
T {and branch, two in series} 460 5760 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 5700 0 0 {name=MZ3GN2
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 5670 0 0 {name=l_MZ3GN2_D lab=z3gn}
C {devices/lab_pin.sym} 1020 5700 0 1 {name=l_MZ3GN2_G lab=c6b}
C {devices/lab_pin.sym} 1060 5730 0 0 {name=l_MZ3GN2_S lab=vssa}
C {devices/lab_pin.sym} 1060 5700 0 0 {name=l_MZ3GN2_B lab=vssa}
T {and branch} 980 5760 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 5700 0 0 {name=MZ3GN3
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 5670 0 0 {name=l_MZ3GN3_D lab=sz3b}
C {devices/lab_pin.sym} 1540 5700 0 1 {name=l_MZ3GN3_G lab=cal}
C {devices/lab_pin.sym} 1580 5730 0 0 {name=l_MZ3GN3_S lab=vssa}
C {devices/lab_pin.sym} 1580 5700 0 0 {name=l_MZ3GN3_B lab=vssa}
T {or branch} 1500 5760 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 5700 0 0 {name=MZ3GP1
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 5730 0 0 {name=l_MZ3GP1_D lab=z3gp}
C {devices/lab_pin.sym} 2060 5700 0 1 {name=l_MZ3GP1_G lab=c1}
C {devices/lab_pin.sym} 2100 5670 0 0 {name=l_MZ3GP1_S lab=vdda}
C {devices/lab_pin.sym} 2100 5700 0 0 {name=l_MZ3GP1_B lab=vdda}
T {two in series} 2020 5760 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6000 0 0 {name=MZ3GP2
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 6030 0 0 {name=l_MZ3GP2_D lab=z3gp}
C {devices/lab_pin.sym} -20 6000 0 1 {name=l_MZ3GP2_G lab=c6b}
C {devices/lab_pin.sym} 20 5970 0 0 {name=l_MZ3GP2_S lab=vdda}
C {devices/lab_pin.sym} 20 6000 0 0 {name=l_MZ3GP2_B lab=vdda}
T {two in series} -60 6060 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 6000 0 0 {name=MZ3GP3
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 6030 0 0 {name=l_MZ3GP3_D lab=sz3b}
C {devices/lab_pin.sym} 500 6000 0 1 {name=l_MZ3GP3_G lab=cal}
C {devices/lab_pin.sym} 540 5970 0 0 {name=l_MZ3GP3_S lab=z3gp}
C {devices/lab_pin.sym} 540 6000 0 0 {name=l_MZ3GP3_B lab=vdda}
T {two in series} 460 6060 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 6000 0 0 {name=MZ3ON
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 5970 0 0 {name=l_MZ3ON_D lab=sz3}
C {devices/lab_pin.sym} 1020 6000 0 1 {name=l_MZ3ON_G lab=sz3b}
C {devices/lab_pin.sym} 1060 6030 0 0 {name=l_MZ3ON_S lab=vssa}
C {devices/lab_pin.sym} 1060 6000 0 0 {name=l_MZ3ON_B lab=vssa}
T {drives the bus switch logic and its route} 980 6060 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 6000 0 0 {name=MZ3OP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 6030 0 0 {name=l_MZ3OP_D lab=sz3}
C {devices/lab_pin.sym} 1540 6000 0 1 {name=l_MZ3OP_G lab=sz3b}
C {devices/lab_pin.sym} 1580 5970 0 0 {name=l_MZ3OP_S lab=vdda}
C {devices/lab_pin.sym} 1580 6000 0 0 {name=l_MZ3OP_B lab=vdda}
T {drives the bus switch logic and its route} 1500 6060 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 2080 6000 0 0 {name=CWCODE0
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 2080 5970 0 0 {name=l_CWCODE0_c0 lab=code0}
C {devices/lab_pin.sym} 2080 6030 0 0 {name=l_CWCODE0_c1 lab=vssa}
T {route to the stage} 2020 6060 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 0 6300 0 0 {name=CWCODE1
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 0 6270 0 0 {name=l_CWCODE1_c0 lab=code1}
C {devices/lab_pin.sym} 0 6330 0 0 {name=l_CWCODE1_c1 lab=vssa}
T {route to the stage} -60 6360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 520 6300 0 0 {name=CWCODE2
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 520 6270 0 0 {name=l_CWCODE2_c0 lab=code2}
C {devices/lab_pin.sym} 520 6330 0 0 {name=l_CWCODE2_c1 lab=vssa}
T {route to the stage} 460 6360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 1040 6300 0 0 {name=CWSP1
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 1040 6270 0 0 {name=l_CWSP1_c0 lab=sp1}
C {devices/lab_pin.sym} 1040 6330 0 0 {name=l_CWSP1_c1 lab=vssa}
T {route to the stage} 980 6360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 1560 6300 0 0 {name=CWSN1
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 1560 6270 0 0 {name=l_CWSN1_c0 lab=sn1}
C {devices/lab_pin.sym} 1560 6330 0 0 {name=l_CWSN1_c1 lab=vssa}
T {route to the stage} 1500 6360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 2080 6300 0 0 {name=CWSZ1
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 2080 6270 0 0 {name=l_CWSZ1_c0 lab=sz1}
C {devices/lab_pin.sym} 2080 6330 0 0 {name=l_CWSZ1_c1 lab=vssa}
T {route to the stage} 2020 6360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 0 6600 0 0 {name=CWSP2
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 0 6570 0 0 {name=l_CWSP2_c0 lab=sp2}
C {devices/lab_pin.sym} 0 6630 0 0 {name=l_CWSP2_c1 lab=vssa}
T {route to the stage} -60 6660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 520 6600 0 0 {name=CWSN2
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 520 6570 0 0 {name=l_CWSN2_c0 lab=sn2}
C {devices/lab_pin.sym} 520 6630 0 0 {name=l_CWSN2_c1 lab=vssa}
T {route to the stage} 460 6660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 1040 6600 0 0 {name=CWSZ2
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 1040 6570 0 0 {name=l_CWSZ2_c0 lab=sz2}
C {devices/lab_pin.sym} 1040 6630 0 0 {name=l_CWSZ2_c1 lab=vssa}
T {route to the stage} 980 6660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 1560 6600 0 0 {name=CWSP3
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 1560 6570 0 0 {name=l_CWSP3_c0 lab=sp3}
C {devices/lab_pin.sym} 1560 6630 0 0 {name=l_CWSP3_c1 lab=vssa}
T {route to the stage} 1500 6660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 2080 6600 0 0 {name=CWSN3
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 2080 6570 0 0 {name=l_CWSN3_c0 lab=sn3}
C {devices/lab_pin.sym} 2080 6630 0 0 {name=l_CWSN3_c1 lab=vssa}
T {route to the stage} 2020 6660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 0 6900 0 0 {name=CWSZ3
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 0 6870 0 0 {name=l_CWSZ3_c0 lab=sz3}
C {devices/lab_pin.sym} 0 6930 0 0 {name=l_CWSZ3_c1 lab=vssa}
T {route to the stage} -60 6960 0 0 0.2 0.2 {layer=8}
