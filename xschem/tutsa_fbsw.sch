v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tutsa_fbsw} -600 -260 0 0 0.4 0.4 {}
C {devices/ipin.sym} -600 -160 0 0 {name=p_phi1 lab=phi1}
C {devices/ipin.sym} -600 -130 0 0 {name=p_phi1b lab=phi1b}
C {devices/ipin.sym} -600 -100 0 0 {name=p_phi2 lab=phi2}
C {devices/ipin.sym} -600 -70 0 0 {name=p_phi2b lab=phi2b}
C {devices/ipin.sym} -600 -40 0 0 {name=p_cal lab=cal}
C {devices/iopin.sym} -600 -10 0 0 {name=p_gb0p lab=gb0p}
C {devices/iopin.sym} -600 20 0 0 {name=p_gb0n lab=gb0n}
C {devices/iopin.sym} -600 50 0 0 {name=p_vinp lab=vinp}
C {devices/iopin.sym} -600 80 0 0 {name=p_vinn lab=vinn}
C {devices/iopin.sym} -600 110 0 0 {name=p_vrefp lab=vrefp}
C {devices/iopin.sym} -600 140 0 0 {name=p_vrefn lab=vrefn}
C {devices/iopin.sym} -600 170 0 0 {name=p_voutp lab=voutp}
C {devices/iopin.sym} -600 200 0 0 {name=p_voutn lab=voutn}
C {devices/iopin.sym} -600 230 0 0 {name=p_vdda lab=vdda}
C {devices/iopin.sym} -600 260 0 0 {name=p_vssa lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MCN
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l_MCN_D lab=calb}
C {devices/lab_pin.sym} -20 0 0 1 {name=l_MCN_G lab=cal}
C {devices/lab_pin.sym} 20 30 0 0 {name=l_MCN_S lab=vssa}
C {devices/lab_pin.sym} 20 0 0 0 {name=l_MCN_B lab=vssa}
T {cal changes once a conversion} -60 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MCP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 30 0 0 {name=l_MCP_D lab=calb}
C {devices/lab_pin.sym} 500 0 0 1 {name=l_MCP_G lab=cal}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l_MCP_S lab=vdda}
C {devices/lab_pin.sym} 540 0 0 0 {name=l_MCP_B lab=vdda}
T {cal changes once a conversion} 460 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MTNA
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l_MTNA_D lab=track}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l_MTNA_G lab=phi1b}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l_MTNA_S lab=vssa}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l_MTNA_B lab=vssa}
T {drives the wide input switch gates} 980 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MTNB
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l_MTNB_D lab=track}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l_MTNB_G lab=cal}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l_MTNB_S lab=vssa}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l_MTNB_B lab=vssa}
T {drives the wide input switch gates} 1500 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=MTPA
w=8u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l_MTPA_D lab=tx}
C {devices/lab_pin.sym} 2060 0 0 1 {name=l_MTPA_G lab=phi1b}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l_MTPA_S lab=vdda}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l_MTPA_B lab=vdda}
T {series pmos of the nor, doubled} 2020 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MTPB
w=8u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l_MTPB_D lab=track}
C {devices/lab_pin.sym} -20 300 0 1 {name=l_MTPB_G lab=cal}
C {devices/lab_pin.sym} 20 270 0 0 {name=l_MTPB_S lab=tx}
C {devices/lab_pin.sym} 20 300 0 0 {name=l_MTPB_B lab=vdda}
T {series pmos of the nor, doubled} -60 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 300 0 0 {name=MTIN
w=3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 0 {name=l_MTIN_D lab=trackb}
C {devices/lab_pin.sym} 500 300 0 1 {name=l_MTIN_G lab=track}
C {devices/lab_pin.sym} 540 330 0 0 {name=l_MTIN_S lab=vssa}
C {devices/lab_pin.sym} 540 300 0 0 {name=l_MTIN_B lab=vssa}
T {complement for the wide pmos switches} 460 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 300 0 0 {name=MTIP
w=6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 330 0 0 {name=l_MTIP_D lab=trackb}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l_MTIP_G lab=track}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l_MTIP_S lab=vdda}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l_MTIP_B lab=vdda}
T {complement for the wide pmos switches} 980 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 300 0 0 {name=MRNA
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 270 0 0 {name=l_MRNA_D lab=charge}
C {devices/lab_pin.sym} 1540 300 0 1 {name=l_MRNA_G lab=phi1b}
C {devices/lab_pin.sym} 1580 330 0 0 {name=l_MRNA_S lab=vssa}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l_MRNA_B lab=vssa}
T {reference switches are small} 1500 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 300 0 0 {name=MRNB
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l_MRNB_D lab=charge}
C {devices/lab_pin.sym} 2060 300 0 1 {name=l_MRNB_G lab=calb}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l_MRNB_S lab=vssa}
C {devices/lab_pin.sym} 2100 300 0 0 {name=l_MRNB_B lab=vssa}
T {reference switches are small} 2020 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MRPA
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l_MRPA_D lab=rx}
C {devices/lab_pin.sym} -20 600 0 1 {name=l_MRPA_G lab=phi1b}
C {devices/lab_pin.sym} 20 570 0 0 {name=l_MRPA_S lab=vdda}
C {devices/lab_pin.sym} 20 600 0 0 {name=l_MRPA_B lab=vdda}
T {series pmos of the nor} -60 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=MRPB
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 630 0 0 {name=l_MRPB_D lab=charge}
C {devices/lab_pin.sym} 500 600 0 1 {name=l_MRPB_G lab=calb}
C {devices/lab_pin.sym} 540 570 0 0 {name=l_MRPB_S lab=rx}
C {devices/lab_pin.sym} 540 600 0 0 {name=l_MRPB_B lab=vdda}
T {series pmos of the nor} 460 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MRIN
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 570 0 0 {name=l_MRIN_D lab=chargeb}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l_MRIN_G lab=charge}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l_MRIN_S lab=vssa}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l_MRIN_B lab=vssa}
T {complement for the pmos switches} 980 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 600 0 0 {name=MRIP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l_MRIP_D lab=chargeb}
C {devices/lab_pin.sym} 1540 600 0 1 {name=l_MRIP_G lab=charge}
C {devices/lab_pin.sym} 1580 570 0 0 {name=l_MRIP_S lab=vdda}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l_MRIP_B lab=vdda}
T {complement for the pmos switches} 1500 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 600 0 0 {name=MIPN
w=12u
l=0.5u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l_MIPN_D lab=gb0p}
C {devices/lab_pin.sym} 2060 600 0 1 {name=l_MIPN_G lab=track}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l_MIPN_S lab=vinp}
C {devices/lab_pin.sym} 2100 600 0 0 {name=l_MIPN_B lab=vssa}
T {0.5 um: threshold near 0.40 V at ss and -40 C, so it tracks mid-rail inputs} 2020 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MIPP
w=24u
l=0.13u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l_MIPP_D lab=gb0p}
C {devices/lab_pin.sym} -20 900 0 1 {name=l_MIPP_G lab=trackb}
C {devices/lab_pin.sym} 20 870 0 0 {name=l_MIPP_S lab=vinp}
C {devices/lab_pin.sym} 20 900 0 0 {name=l_MIPP_B lab=vdda}
T {carries mid-rail where the nmos is nearly off} -60 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 900 0 0 {name=MINN
w=12u
l=0.5u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 870 0 0 {name=l_MINN_D lab=gb0n}
C {devices/lab_pin.sym} 500 900 0 1 {name=l_MINN_G lab=track}
C {devices/lab_pin.sym} 540 930 0 0 {name=l_MINN_S lab=vinn}
C {devices/lab_pin.sym} 540 900 0 0 {name=l_MINN_B lab=vssa}
T {mirror of the p side} 460 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 900 0 0 {name=MINP
w=24u
l=0.13u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 930 0 0 {name=l_MINP_D lab=gb0n}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l_MINP_G lab=trackb}
C {devices/lab_pin.sym} 1060 870 0 0 {name=l_MINP_S lab=vinn}
C {devices/lab_pin.sym} 1060 900 0 0 {name=l_MINP_B lab=vdda}
T {mirror of the p side} 980 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 900 0 0 {name=MRPN
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 870 0 0 {name=l_MRPN_D lab=gb0p}
C {devices/lab_pin.sym} 1540 900 0 1 {name=l_MRPN_G lab=charge}
C {devices/lab_pin.sym} 1580 930 0 0 {name=l_MRPN_S lab=vrefp}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l_MRPN_B lab=vssa}
T {cal only, 0.85 V passes mainly through the pmos} 1500 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 900 0 0 {name=MRPP
w=4u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 930 0 0 {name=l_MRPP_D lab=gb0p}
C {devices/lab_pin.sym} 2060 900 0 1 {name=l_MRPP_G lab=chargeb}
C {devices/lab_pin.sym} 2100 870 0 0 {name=l_MRPP_S lab=vrefp}
C {devices/lab_pin.sym} 2100 900 0 0 {name=l_MRPP_B lab=vdda}
T {carries vrefp} 2020 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MRNN
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l_MRNN_D lab=gb0n}
C {devices/lab_pin.sym} -20 1200 0 1 {name=l_MRNN_G lab=charge}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l_MRNN_S lab=vrefn}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l_MRNN_B lab=vssa}
T {carries vrefn at 0.35 V} -60 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1200 0 0 {name=MRNP
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 1230 0 0 {name=l_MRNP_D lab=gb0n}
C {devices/lab_pin.sym} 500 1200 0 1 {name=l_MRNP_G lab=chargeb}
C {devices/lab_pin.sym} 540 1170 0 0 {name=l_MRNP_S lab=vrefn}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l_MRNP_B lab=vdda}
T {weak at 0.35 V, kept for symmetry of injection} 460 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=MOPN
w=32u
l=0.5u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 1170 0 0 {name=l_MOPN_D lab=gb0p}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l_MOPN_G lab=phi2}
C {devices/lab_pin.sym} 1060 1230 0 0 {name=l_MOPN_S lab=voutp}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l_MOPN_B lab=vssa}
T {inside the loop; 0.5 um keeps it on at mid-rail at ss and -40 C, and 32 um keeps its pole clear of the crossover} 980 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1200 0 0 {name=MOPP
w=64u
l=0.13u
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 1230 0 0 {name=l_MOPP_D lab=gb0p}
C {devices/lab_pin.sym} 1540 1200 0 1 {name=l_MOPP_G lab=phi2b}
C {devices/lab_pin.sym} 1580 1170 0 0 {name=l_MOPP_S lab=voutp}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l_MOPP_B lab=vdda}
T {about 2.5 kohm at mid-rail, ss and -40 C; wider made the residue worse} 1500 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1200 0 0 {name=MONN
w=32u
l=0.5u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 1170 0 0 {name=l_MONN_D lab=gb0n}
C {devices/lab_pin.sym} 2060 1200 0 1 {name=l_MONN_G lab=phi2}
C {devices/lab_pin.sym} 2100 1230 0 0 {name=l_MONN_S lab=voutn}
C {devices/lab_pin.sym} 2100 1200 0 0 {name=l_MONN_B lab=vssa}
T {mirror of the p side} 2020 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MONP
w=64u
l=0.13u
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l_MONP_D lab=gb0n}
C {devices/lab_pin.sym} -20 1500 0 1 {name=l_MONP_G lab=phi2b}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l_MONP_S lab=voutn}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l_MONP_B lab=vdda}
T {mirror of the p side} -60 1560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 520 1500 0 0 {name=WGP
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 520 1470 0 0 {name=l_WGP_c0 lab=gb0p}
C {devices/lab_pin.sym} 520 1530 0 0 {name=l_WGP_c1 lab=vssa}
T {bus along the whole array} 460 1560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 1040 1500 0 0 {name=WGN
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 1040 1470 0 0 {name=l_WGN_c0 lab=gb0n}
C {devices/lab_pin.sym} 1040 1530 0 0 {name=l_WGN_c1 lab=vssa}
T {bus along the whole array} 980 1560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 1560 1500 0 0 {name=WTR
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 1560 1470 0 0 {name=l_WTR_c0 lab=track}
C {devices/lab_pin.sym} 1560 1530 0 0 {name=l_WTR_c1 lab=vssa}
T {local drive net} 1500 1560 0 0 0.2 0.2 {layer=8}
