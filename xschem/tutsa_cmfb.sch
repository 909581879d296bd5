v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tutsa_cmfb} -600 -260 0 0 0.4 0.4 {}
C {devices/ipin.sym} -600 -160 0 0 {name=p_outp lab=outp}
C {devices/ipin.sym} -600 -130 0 0 {name=p_outn lab=outn}
C {devices/ipin.sym} -600 -100 0 0 {name=p_vcm lab=vcm}
C {devices/ipin.sym} -600 -70 0 0 {name=p_phi1 lab=phi1}
C {devices/ipin.sym} -600 -40 0 0 {name=p_phi1b lab=phi1b}
C {devices/ipin.sym} -600 -10 0 0 {name=p_phi2 lab=phi2}
C {devices/ipin.sym} -600 20 0 0 {name=p_phi2b lab=phi2b}
C {devices/ipin.sym} -600 50 0 0 {name=p_pd lab=pd}
C {devices/opin.sym} -600 80 0 0 {name=p_vcmfb lab=vcmfb}
C {devices/iopin.sym} -600 110 0 0 {name=p_vbcm lab=vbcm}
C {devices/iopin.sym} -600 140 0 0 {name=p_vdda lab=vdda}
C {devices/iopin.sym} -600 170 0 0 {name=p_vssa lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1P
model=cap_cmim
w=8.1u
l=8.1u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l_C1P_c0 lab=outp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l_C1P_c1 lab=vcmfb}
T {100 fF, small beside the 0.8 pF load} -60 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=C1N
model=cap_cmim
w=8.1u
l=8.1u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l_C1N_c0 lab=outn}
C {devices/lab_pin.sym} 520 30 0 0 {name=l_C1N_c1 lab=vcmfb}
T {matched to C1P} 460 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 1040 0 0 0 {name=CW1
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l_CW1_c0 lab=vcmfb}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l_CW1_c1 lab=vssa}
T {gate wiring to the OTA} 980 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=C2P
model=cap_cmim
w=8.1u
l=8.1u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1560 -30 0 0 {name=l_C2P_c0 lab=topp}
C {devices/lab_pin.sym} 1560 30 0 0 {name=l_C2P_c1 lab=botp}
T {equal to C1, halves the error each cycle} 1500 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2080 0 0 0 {name=C2N
model=cap_cmim
w=8.1u
l=8.1u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2080 -30 0 0 {name=l_C2N_c0 lab=topn}
C {devices/lab_pin.sym} 2080 30 0 0 {name=l_C2N_c1 lab=botn}
T {matched to C2P} 2020 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MAPN
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l_MAPN_D lab=topp}
C {devices/lab_pin.sym} -20 300 0 1 {name=l_MAPN_G lab=phi2}
C {devices/lab_pin.sym} 20 330 0 0 {name=l_MAPN_S lab=vcm}
C {devices/lab_pin.sym} 20 300 0 0 {name=l_MAPN_B lab=vssa}
T {transmission gate} -60 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 300 0 0 {name=MAPP
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 330 0 0 {name=l_MAPP_D lab=topp}
C {devices/lab_pin.sym} 500 300 0 1 {name=l_MAPP_G lab=phi2b}
C {devices/lab_pin.sym} 540 270 0 0 {name=l_MAPP_S lab=vcm}
C {devices/lab_pin.sym} 540 300 0 0 {name=l_MAPP_B lab=vdda}
T {transmission gate} 460 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 300 0 0 {name=MANN
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l_MANN_D lab=topn}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l_MANN_G lab=phi2}
C {devices/lab_pin.sym} 1060 330 0 0 {name=l_MANN_S lab=vcm}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l_MANN_B lab=vssa}
T {transmission gate} 980 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 300 0 0 {name=MANP
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 330 0 0 {name=l_MANP_D lab=topn}
C {devices/lab_pin.sym} 1540 300 0 1 {name=l_MANP_G lab=phi2b}
C {devices/lab_pin.sym} 1580 270 0 0 {name=l_MANP_S lab=vcm}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l_MANP_B lab=vdda}
T {transmission gate} 1500 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 300 0 0 {name=MBPN
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l_MBPN_D lab=botp}
C {devices/lab_pin.sym} 2060 300 0 1 {name=l_MBPN_G lab=phi2}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l_MBPN_S lab=vbcm}
C {devices/lab_pin.sym} 2100 300 0 0 {name=l_MBPN_B lab=vssa}
T {transmission gate} 2020 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MBPP
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l_MBPP_D lab=botp}
C {devices/lab_pin.sym} -20 600 0 1 {name=l_MBPP_G lab=phi2b}
C {devices/lab_pin.sym} 20 570 0 0 {name=l_MBPP_S lab=vbcm}
C {devices/lab_pin.sym} 20 600 0 0 {name=l_MBPP_B lab=vdda}
T {transmission gate} -60 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MBNN
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 570 0 0 {name=l_MBNN_D lab=botn}
C {devices/lab_pin.sym} 500 600 0 1 {name=l_MBNN_G lab=phi2}
C {devices/lab_pin.sym} 540 630 0 0 {name=l_MBNN_S lab=vbcm}
C {devices/lab_pin.sym} 540 600 0 0 {name=l_MBNN_B lab=vssa}
T {transmission gate} 460 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 600 0 0 {name=MBNP
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l_MBNP_D lab=botn}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l_MBNP_G lab=phi2b}
C {devices/lab_pin.sym} 1060 570 0 0 {name=l_MBNP_S lab=vbcm}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l_MBNP_B lab=vdda}
T {transmission gate} 980 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 600 0 0 {name=MCPN
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 570 0 0 {name=l_MCPN_D lab=topp}
C {devices/lab_pin.sym} 1540 600 0 1 {name=l_MCPN_G lab=phi1}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l_MCPN_S lab=outp}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l_MCPN_B lab=vssa}
T {transmission gate} 1500 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 600 0 0 {name=MCPP
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l_MCPP_D lab=topp}
C {devices/lab_pin.sym} 2060 600 0 1 {name=l_MCPP_G lab=phi1b}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l_MCPP_S lab=outp}
C {devices/lab_pin.sym} 2100 600 0 0 {name=l_MCPP_B lab=vdda}
T {transmission gate} 2020 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MCNN
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l_MCNN_D lab=topn}
C {devices/lab_pin.sym} -20 900 0 1 {name=l_MCNN_G lab=phi1}
C {devices/lab_pin.sym} 20 930 0 0 {name=l_MCNN_S lab=outn}
C {devices/lab_pin.sym} 20 900 0 0 {name=l_MCNN_B lab=vssa}
T {transmission gate} -60 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 900 0 0 {name=MCNP
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 930 0 0 {name=l_MCNP_D lab=topn}
C {devices/lab_pin.sym} 500 900 0 1 {name=l_MCNP_G lab=phi1b}
C {devices/lab_pin.sym} 540 870 0 0 {name=l_MCNP_S lab=outn}
C {devices/lab_pin.sym} 540 900 0 0 {name=l_MCNP_B lab=vdda}
T {transmission gate} 460 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 900 0 0 {name=MDPN
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 870 0 0 {name=l_MDPN_D lab=botp}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l_MDPN_G lab=phi1}
C {devices/lab_pin.sym} 1060 930 0 0 {name=l_MDPN_S lab=vcmfb}
C {devices/lab_pin.sym} 1060 900 0 0 {name=l_MDPN_B lab=vssa}
T {transmission gate} 980 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 900 0 0 {name=MDPP
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 930 0 0 {name=l_MDPP_D lab=botp}
C {devices/lab_pin.sym} 1540 900 0 1 {name=l_MDPP_G lab=phi1b}
C {devices/lab_pin.sym} 1580 870 0 0 {name=l_MDPP_S lab=vcmfb}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l_MDPP_B lab=vdda}
T {transmission gate} 1500 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 900 0 0 {name=MDNN
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 870 0 0 {name=l_MDNN_D lab=botn}
C {devices/lab_pin.sym} 2060 900 0 1 {name=l_MDNN_G lab=phi1}
C {devices/lab_pin.sym} 2100 930 0 0 {name=l_MDNN_S lab=vcmfb}
C {devices/lab_pin.sym} 2100 900 0 0 {name=l_MDNN_B lab=vssa}
T {transmission gate} 2020 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MDNP
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l_MDNP_D lab=botn}
C {devices/lab_pin.sym} -20 1200 0 1 {name=l_MDNP_G lab=phi1b}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l_MDNP_S lab=vcmfb}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l_MDNP_B lab=vdda}
T {transmission gate} -60 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=MZ1
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 1170 0 0 {name=l_MZ1_D lab=vcmfb}
C {devices/lab_pin.sym} 500 1200 0 1 {name=l_MZ1_G lab=pd}
C {devices/lab_pin.sym} 540 1230 0 0 {name=l_MZ1_S lab=vcm}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l_MZ1_B lab=vssa}
T {static short, speed not needed} 460 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=MZ2
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 1170 0 0 {name=l_MZ2_D lab=outp}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l_MZ2_G lab=pd}
C {devices/lab_pin.sym} 1060 1230 0 0 {name=l_MZ2_S lab=vcm}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l_MZ2_B lab=vssa}
T {static short} 980 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1200 0 0 {name=MZ3
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 1170 0 0 {name=l_MZ3_D lab=outn}
C {devices/lab_pin.sym} 1540 1200 0 1 {name=l_MZ3_G lab=pd}
C {devices/lab_pin.sym} 1580 1230 0 0 {name=l_MZ3_S lab=vcm}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l_MZ3_B lab=vssa}
T {static short} 1500 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1200 0 0 {name=MZ4
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 1170 0 0 {name=l_MZ4_D lab=topp}
C {devices/lab_pin.sym} 2060 1200 0 1 {name=l_MZ4_G lab=pd}
C {devices/lab_pin.sym} 2100 1230 0 0 {name=l_MZ4_S lab=vcm}
C {devices/lab_pin.sym} 2100 1200 0 0 {name=l_MZ4_B lab=vssa}
T {static short} 2020 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MZ5
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l_MZ5_D lab=topn}
C {devices/lab_pin.sym} -20 1500 0 1 {name=l_MZ5_G lab=pd}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l_MZ5_S lab=vcm}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l_MZ5_B lab=vssa}
T {static short} -60 1560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1500 0 0 {name=MZ6
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 1470 0 0 {name=l_MZ6_D lab=botp}
C {devices/lab_pin.sym} 500 1500 0 1 {name=l_MZ6_G lab=pd}
C {devices/lab_pin.sym} 540 1530 0 0 {name=l_MZ6_S lab=vcm}
C {devices/lab_pin.sym} 540 1500 0 0 {name=l_MZ6_B lab=vssa}
T {static short} 460 1560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1500 0 0 {name=MZ7
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 1470 0 0 {name=l_MZ7_D lab=botn}
C {devices/lab_pin.sym} 1020 1500 0 1 {name=l_MZ7_G lab=pd}
C {devices/lab_pin.sym} 1060 1530 0 0 {name=l_MZ7_S lab=vcm}
C {devices/lab_pin.sym} 1060 1500 0 0 {name=l_MZ7_B lab=vssa}
T {static short} 980 1560 0 0 0.2 0.2 {layer=8}
