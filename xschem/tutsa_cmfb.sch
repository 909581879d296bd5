v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tutsa_cmfb} 60 -240 0 0 0.4 0.4 {}
T {In phi2 each C2 is charged between vcm and vbcm. In phi1 it sits across C1, between the output and vcmfb,
and moves vcmfb by half the remaining common-mode error each cycle.} 60 -180 0 0 0.2 0.2 {layer=8}
C {devices/ipin.sym} 60 -120 0 0 {name=p_vcm lab=vcm}
C {devices/ipin.sym} 60 -90 0 0 {name=p_phi1 lab=phi1}
C {devices/ipin.sym} 60 -60 0 0 {name=p_phi1b lab=phi1b}
C {devices/ipin.sym} 60 -30 0 0 {name=p_phi2 lab=phi2}
C {devices/ipin.sym} 260 -120 0 0 {name=p_phi2b lab=phi2b}
C {devices/ipin.sym} 260 -90 0 0 {name=p_pd lab=pd}
C {devices/iopin.sym} 260 -60 0 0 {name=p_vbcm lab=vbcm}
C {devices/iopin.sym} 460 -120 0 0 {name=p_vdda lab=vdda}
C {devices/iopin.sym} 460 -90 0 0 {name=p_vssa lab=vssa}

P 4 5 700 100 1300 100 1300 260 700 260 700 100 {dash=8}
T {SENSE CAPACITORS} 710 270 0 0 0.3 0.3 {}
P 4 5 60 300 960 300 960 790 60 790 60 300 {dash=8}
T {SWITCHED CAPACITOR} 70 800 0 0 0.3 0.3 {}
P 4 5 1040 300 1940 300 1940 790 1040 790 1040 300 {dash=8}
T {SWITCHED CAPACITOR} 1050 800 0 0 0.3 0.3 {}
P 4 5 60 900 1240 900 1240 1090 60 1090 60 900 {dash=8}
T {POWER-DOWN} 70 1100 0 0 0.3 0.3 {}

C {devices/ipin.sym} 80 160 0 0 {name=p_outp lab=outp}
N 80 160 210 160 {lab=outp}
N 210 160 770 160 {lab=outp}
N 830 160 1000 160 {lab=vcmfb}
C {devices/ipin.sym} 1920 160 0 1 {name=p_outn lab=outn}
N 1920 160 1790 160 {lab=outn}
N 1790 160 1230 160 {lab=outn}
N 1170 160 1000 160 {lab=vcmfb}
N 1000 160 1000 520 {lab=vcmfb}
N 1000 520 1000 860 {lab=vcmfb}
C {devices/opin.sym} 1000 860 1 0 {name=p_vcmfb lab=vcmfb}

C {sg13g2_pr/cap_cmim.sym} 800 160 3 0 {name=C1P
model=cap_cmim
w=8.1u
l=8.1u
m=1
spiceprefix=X}
T {100 fF, small beside
the 0.8 pF load} 740 190 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 1060 190 0 0 {name=CW1
model=cparasitic
C=2f
spiceprefix=X}
N 1060 220 1060 240 {lab=vssa}
C {devices/lab_pin.sym} 1060 240 0 0 {name=l_CW1_c1 lab=vssa}
T {gate wiring
to the OTA} 1075 212 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1200 160 1 0 {name=C1N
model=cap_cmim
w=8.1u
l=8.1u
m=1
spiceprefix=X}
T {matched to C1P} 1180 190 0 0 0.2 0.2 {layer=8}

N 210 160 210 400 {lab=outp}
N 210 400 210 520 {lab=outp}
N 270 400 270 520 {lab=topp}
N 270 460 340 460 {lab=topp}
N 340 460 490 460 {lab=topp}
C {devices/lab_wire.sym} 340 460 0 0 {name=l_topp sig_type=std_logic lab=topp}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 380 1 0 {name=MCPN
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 240 360 240 340 {lab=phi1}
C {devices/lab_pin.sym} 240 340 0 0 {name=l_MCPN_G lab=phi1}
N 240 400 240 420 {lab=vssa}
C {devices/lab_pin.sym} 240 420 0 1 {name=l_MCPN_B lab=vssa}
T {transmission gate} 255 325 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 540 3 0 {name=MCPP
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 240 560 240 580 {lab=phi1b}
C {devices/lab_pin.sym} 240 580 0 0 {name=l_MCPP_G lab=phi1b}
N 240 520 240 500 {lab=vdda}
C {devices/lab_pin.sym} 240 500 0 1 {name=l_MCPP_B lab=vdda}
T {transmission gate} 90 600 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/cap_cmim.sym} 520 460 3 0 {name=C2P
model=cap_cmim
w=8.1u
l=8.1u
m=1
spiceprefix=X}
T {equal to C1, halves
the error each cycle} 440 400 0 0 0.2 0.2 {layer=8}

N 340 460 340 650 {lab=topp}
N 280 650 400 650 {lab=topp}
N 280 710 400 710 {lab=vcm}
N 340 710 340 740 {lab=vcm}
C {devices/lab_pin.sym} 340 740 0 0 {name=l_MAP_S lab=vcm}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 680 0 0 {name=MAPN
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 240 680 220 680 {lab=phi2}
C {devices/lab_pin.sym} 220 680 0 0 {name=l_MAPN_G lab=phi2}
N 280 680 300 680 {lab=vssa}
C {devices/lab_pin.sym} 300 680 0 1 {name=l_MAPN_B lab=vssa}
T {transmission gate} 190 760 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 680 2 0 {name=MAPP
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 440 680 460 680 {lab=phi2b}
C {devices/lab_pin.sym} 460 680 0 1 {name=l_MAPP_G lab=phi2b}
N 400 680 380 680 {lab=vdda}
C {devices/lab_pin.sym} 380 680 0 0 {name=l_MAPP_B lab=vdda}
T {transmission gate} 400 760 0 0 0.2 0.2 {layer=8}

N 550 460 680 460 {lab=botp}
N 680 460 810 460 {lab=botp}
C {devices/lab_wire.sym} 680 460 0 1 {name=l_botp sig_type=std_logic lab=botp}
N 680 460 680 650 {lab=botp}
N 620 650 740 650 {lab=botp}
N 620 710 740 710 {lab=vbcm}
N 680 710 680 740 {lab=vbcm}
C {devices/lab_pin.sym} 680 740 0 0 {name=l_MBP_S lab=vbcm}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 680 0 0 {name=MBPN
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 580 680 560 680 {lab=phi2}
C {devices/lab_pin.sym} 560 680 0 0 {name=l_MBPN_G lab=phi2}
N 620 680 640 680 {lab=vssa}
C {devices/lab_pin.sym} 640 680 0 1 {name=l_MBPN_B lab=vssa}
T {transmission gate} 530 760 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 680 2 0 {name=MBPP
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 780 680 800 680 {lab=phi2b}
C {devices/lab_pin.sym} 800 680 0 1 {name=l_MBPP_G lab=phi2b}
N 740 680 720 680 {lab=vdda}
C {devices/lab_pin.sym} 720 680 0 0 {name=l_MBPP_B lab=vdda}
T {transmission gate} 740 760 0 0 0.2 0.2 {layer=8}

N 810 460 810 580 {lab=botp}
N 870 460 870 580 {lab=vcmfb}
N 870 520 1000 520 {lab=vcmfb}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 440 3 1 {name=MDPN
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 840 420 840 400 {lab=phi1}
C {devices/lab_pin.sym} 840 400 0 0 {name=l_MDPN_G lab=phi1}
N 840 460 840 480 {lab=vssa}
C {devices/lab_pin.sym} 840 480 0 1 {name=l_MDPN_B lab=vssa}
T {transmission gate} 800 375 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 1 1 {name=MDPP
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 840 620 840 640 {lab=phi1b}
C {devices/lab_pin.sym} 840 640 0 0 {name=l_MDPP_G lab=phi1b}
N 840 580 840 560 {lab=vdda}
C {devices/lab_pin.sym} 840 560 0 1 {name=l_MDPP_B lab=vdda}
T {transmission gate} 855 650 0 0 0.2 0.2 {layer=8}

N 1790 160 1790 400 {lab=outn}
N 1790 400 1790 520 {lab=outn}
N 1730 400 1730 520 {lab=topn}
N 1730 460 1660 460 {lab=topn}
N 1660 460 1510 460 {lab=topn}
C {devices/lab_wire.sym} 1660 460 0 1 {name=l_topn sig_type=std_logic lab=topn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 380 3 1 {name=MCNN
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1760 360 1760 340 {lab=phi1}
C {devices/lab_pin.sym} 1760 340 0 0 {name=l_MCNN_G lab=phi1}
N 1760 400 1760 420 {lab=vssa}
C {devices/lab_pin.sym} 1760 420 0 1 {name=l_MCNN_B lab=vssa}
T {transmission gate} 1800 325 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 540 1 1 {name=MCNP
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1760 560 1760 580 {lab=phi1b}
C {devices/lab_pin.sym} 1760 580 0 0 {name=l_MCNP_G lab=phi1b}
N 1760 520 1760 500 {lab=vdda}
C {devices/lab_pin.sym} 1760 500 0 1 {name=l_MCNP_B lab=vdda}
T {transmission gate} 1813 600 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/cap_cmim.sym} 1480 460 1 0 {name=C2N
model=cap_cmim
w=8.1u
l=8.1u
m=1
spiceprefix=X}
T {matched to C2P} 1440 400 0 0 0.2 0.2 {layer=8}

N 1660 460 1660 650 {lab=topn}
N 1600 650 1720 650 {lab=topn}
N 1600 710 1720 710 {lab=vcm}
N 1660 710 1660 740 {lab=vcm}
C {devices/lab_pin.sym} 1660 740 0 0 {name=l_MAN_S lab=vcm}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 680 0 1 {name=MANN
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1760 680 1780 680 {lab=phi2}
C {devices/lab_pin.sym} 1780 680 0 1 {name=l_MANN_G lab=phi2}
N 1720 680 1700 680 {lab=vssa}
C {devices/lab_pin.sym} 1700 680 0 0 {name=l_MANN_B lab=vssa}
T {transmission gate} 1740 760 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 680 2 1 {name=MANP
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1560 680 1540 680 {lab=phi2b}
C {devices/lab_pin.sym} 1540 680 0 0 {name=l_MANP_G lab=phi2b}
N 1600 680 1620 680 {lab=vdda}
C {devices/lab_pin.sym} 1620 680 0 1 {name=l_MANP_B lab=vdda}
T {transmission gate} 1530 760 0 0 0.2 0.2 {layer=8}

N 1450 460 1320 460 {lab=botn}
N 1320 460 1190 460 {lab=botn}
C {devices/lab_wire.sym} 1320 460 0 0 {name=l_botn sig_type=std_logic lab=botn}
N 1320 460 1320 650 {lab=botn}
N 1260 650 1380 650 {lab=botn}
N 1260 710 1380 710 {lab=vbcm}
N 1320 710 1320 740 {lab=vbcm}
C {devices/lab_pin.sym} 1320 740 0 0 {name=l_MBN_S lab=vbcm}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 680 0 1 {name=MBNN
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1420 680 1440 680 {lab=phi2}
C {devices/lab_pin.sym} 1440 680 0 1 {name=l_MBNN_G lab=phi2}
N 1380 680 1360 680 {lab=vssa}
C {devices/lab_pin.sym} 1360 680 0 0 {name=l_MBNN_B lab=vssa}
T {transmission gate} 1390 760 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 680 2 1 {name=MBNP
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1220 680 1200 680 {lab=phi2b}
C {devices/lab_pin.sym} 1200 680 0 0 {name=l_MBNP_G lab=phi2b}
N 1260 680 1280 680 {lab=vdda}
C {devices/lab_pin.sym} 1280 680 0 1 {name=l_MBNP_B lab=vdda}
T {transmission gate} 1190 760 0 0 0.2 0.2 {layer=8}

N 1190 460 1190 580 {lab=botn}
N 1130 460 1130 580 {lab=vcmfb}
N 1000 520 1130 520 {lab=vcmfb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 440 1 0 {name=MDNN
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1160 420 1160 400 {lab=phi1}
C {devices/lab_pin.sym} 1160 400 0 0 {name=l_MDNN_G lab=phi1}
N 1160 460 1160 480 {lab=vssa}
C {devices/lab_pin.sym} 1160 480 0 1 {name=l_MDNN_B lab=vssa}
T {transmission gate} 1120 375 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 600 3 0 {name=MDNP
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1160 620 1160 640 {lab=phi1b}
C {devices/lab_pin.sym} 1160 640 0 0 {name=l_MDNP_G lab=phi1b}
N 1160 580 1160 560 {lab=vdda}
C {devices/lab_pin.sym} 1160 560 0 1 {name=l_MDNP_B lab=vdda}
T {transmission gate} 1080 650 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/sg13_lv_nmos.sym} 160 1000 0 0 {name=MZ1
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 180 970 180 950 {lab=vcmfb}
C {devices/lab_pin.sym} 180 950 0 0 {name=l_MZ1_D lab=vcmfb}
N 140 1000 120 1000 {lab=pd}
C {devices/lab_pin.sym} 120 1000 0 0 {name=l_MZ1_G lab=pd}
N 180 1000 200 1000 {lab=vssa}
C {devices/lab_pin.sym} 200 1000 0 1 {name=l_MZ1_B lab=vssa}
N 180 1030 180 1050 {lab=vcm}
C {devices/lab_pin.sym} 180 1050 0 0 {name=l_MZ1_S lab=vcm}
T {static short,
speed not needed} 190 1035 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1000 0 0 {name=MZ2
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 340 970 340 950 {lab=outp}
C {devices/lab_pin.sym} 340 950 0 0 {name=l_MZ2_D lab=outp}
N 300 1000 280 1000 {lab=pd}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l_MZ2_G lab=pd}
N 340 1000 360 1000 {lab=vssa}
C {devices/lab_pin.sym} 360 1000 0 1 {name=l_MZ2_B lab=vssa}
N 340 1030 340 1050 {lab=vcm}
C {devices/lab_pin.sym} 340 1050 0 0 {name=l_MZ2_S lab=vcm}
T {static short} 350 1035 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1000 0 0 {name=MZ3
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 500 970 500 950 {lab=outn}
C {devices/lab_pin.sym} 500 950 0 0 {name=l_MZ3_D lab=outn}
N 460 1000 440 1000 {lab=pd}
C {devices/lab_pin.sym} 440 1000 0 0 {name=l_MZ3_G lab=pd}
N 500 1000 520 1000 {lab=vssa}
C {devices/lab_pin.sym} 520 1000 0 1 {name=l_MZ3_B lab=vssa}
N 500 1030 500 1050 {lab=vcm}
C {devices/lab_pin.sym} 500 1050 0 0 {name=l_MZ3_S lab=vcm}
T {static short} 510 1035 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1000 0 0 {name=MZ4
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 660 970 660 950 {lab=topp}
C {devices/lab_pin.sym} 660 950 0 0 {name=l_MZ4_D lab=topp}
N 620 1000 600 1000 {lab=pd}
C {devices/lab_pin.sym} 600 1000 0 0 {name=l_MZ4_G lab=pd}
N 660 1000 680 1000 {lab=vssa}
C {devices/lab_pin.sym} 680 1000 0 1 {name=l_MZ4_B lab=vssa}
N 660 1030 660 1050 {lab=vcm}
C {devices/lab_pin.sym} 660 1050 0 0 {name=l_MZ4_S lab=vcm}
T {static short} 670 1035 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MZ5
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 820 970 820 950 {lab=topn}
C {devices/lab_pin.sym} 820 950 0 0 {name=l_MZ5_D lab=topn}
N 780 1000 760 1000 {lab=pd}
C {devices/lab_pin.sym} 760 1000 0 0 {name=l_MZ5_G lab=pd}
N 820 1000 840 1000 {lab=vssa}
C {devices/lab_pin.sym} 840 1000 0 1 {name=l_MZ5_B lab=vssa}
N 820 1030 820 1050 {lab=vcm}
C {devices/lab_pin.sym} 820 1050 0 0 {name=l_MZ5_S lab=vcm}
T {static short} 830 1035 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1000 0 0 {name=MZ6
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 980 970 980 950 {lab=botp}
C {devices/lab_pin.sym} 980 950 0 0 {name=l_MZ6_D lab=botp}
N 940 1000 920 1000 {lab=pd}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l_MZ6_G lab=pd}
N 980 1000 1000 1000 {lab=vssa}
C {devices/lab_pin.sym} 1000 1000 0 1 {name=l_MZ6_B lab=vssa}
N 980 1030 980 1050 {lab=vcm}
C {devices/lab_pin.sym} 980 1050 0 0 {name=l_MZ6_S lab=vcm}
T {static short} 990 1035 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1000 0 0 {name=MZ7
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1140 970 1140 950 {lab=botn}
C {devices/lab_pin.sym} 1140 950 0 0 {name=l_MZ7_D lab=botn}
N 1100 1000 1080 1000 {lab=pd}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l_MZ7_G lab=pd}
N 1140 1000 1160 1000 {lab=vssa}
C {devices/lab_pin.sym} 1160 1000 0 1 {name=l_MZ7_B lab=vssa}
N 1140 1030 1140 1050 {lab=vcm}
C {devices/lab_pin.sym} 1140 1050 0 0 {name=l_MZ7_S lab=vcm}
T {static short} 1150 1035 0 0 0.2 0.2 {layer=8}
