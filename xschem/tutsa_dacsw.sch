v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tutsa_dacsw} -600 -260 0 0 0.4 0.4 {}
C {devices/ipin.sym} -600 -160 0 0 {name=p_phi1 lab=phi1}
C {devices/ipin.sym} -600 -130 0 0 {name=p_phi1b lab=phi1b}
C {devices/ipin.sym} -600 -100 0 0 {name=p_phi2 lab=phi2}
C {devices/ipin.sym} -600 -70 0 0 {name=p_phi2b lab=phi2b}
C {devices/ipin.sym} -600 -40 0 0 {name=p_cal lab=cal}
C {devices/ipin.sym} -600 -10 0 0 {name=p_selp lab=selp}
C {devices/ipin.sym} -600 20 0 0 {name=p_seln lab=seln}
C {devices/ipin.sym} -600 50 0 0 {name=p_selz lab=selz}
C {devices/iopin.sym} -600 80 0 0 {name=p_gbp lab=gbp}
C {devices/iopin.sym} -600 110 0 0 {name=p_gbn lab=gbn}
C {devices/iopin.sym} -600 140 0 0 {name=p_vinp lab=vinp}
C {devices/iopin.sym} -600 170 0 0 {name=p_vinn lab=vinn}
C {devices/iopin.sym} -600 200 0 0 {name=p_vrefp lab=vrefp}
C {devices/iopin.sym} -600 230 0 0 {name=p_vrefn lab=vrefn}
C {devices/iopin.sym} -600 260 0 0 {name=p_vcm lab=vcm}
C {devices/iopin.sym} -600 290 0 0 {name=p_vdda lab=vdda}
C {devices/iopin.sym} -600 320 0 0 {name=p_vssa lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MTNA
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l_MTNA_D lab=track}
C {devices/lab_pin.sym} -20 0 0 1 {name=l_MTNA_G lab=phi1b}
C {devices/lab_pin.sym} 20 30 0 0 {name=l_MTNA_S lab=vssa}
C {devices/lab_pin.sym} 20 0 0 0 {name=l_MTNA_B lab=vssa}
T {drives the wide input switch gates} -60 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MTNB
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l_MTNB_D lab=track}
C {devices/lab_pin.sym} 500 0 0 1 {name=l_MTNB_G lab=cal}
C {devices/lab_pin.sym} 540 30 0 0 {name=l_MTNB_S lab=vssa}
C {devices/lab_pin.sym} 540 0 0 0 {name=l_MTNB_B lab=vssa}
T {drives the wide input switch gates} 460 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MTPA
w=8u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l_MTPA_D lab=tx}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l_MTPA_G lab=phi1b}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l_MTPA_S lab=vdda}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l_MTPA_B lab=vdda}
T {series pmos of the nor, doubled} 980 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MTPB
w=8u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l_MTPB_D lab=track}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l_MTPB_G lab=cal}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l_MTPB_S lab=tx}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l_MTPB_B lab=vdda}
T {series pmos of the nor, doubled} 1500 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=MTIN
w=3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l_MTIN_D lab=trackb}
C {devices/lab_pin.sym} 2060 0 0 1 {name=l_MTIN_G lab=track}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l_MTIN_S lab=vssa}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l_MTIN_B lab=vssa}
T {complement for the wide pmos switches} 2020 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MTIP
w=6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l_MTIP_D lab=trackb}
C {devices/lab_pin.sym} -20 300 0 1 {name=l_MTIP_G lab=track}
C {devices/lab_pin.sym} 20 270 0 0 {name=l_MTIP_S lab=vdda}
C {devices/lab_pin.sym} 20 300 0 0 {name=l_MTIP_B lab=vdda}
T {complement for the wide pmos switches} -60 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 300 0 0 {name=MUNA
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 0 {name=l_MUNA_D lab=upb}
C {devices/lab_pin.sym} 500 300 0 1 {name=l_MUNA_G lab=phi2}
C {devices/lab_pin.sym} 540 330 0 0 {name=l_MUNA_S lab=ux}
C {devices/lab_pin.sym} 540 300 0 0 {name=l_MUNA_B lab=vssa}
T {series nmos of the nand} 460 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 300 0 0 {name=MUNB
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l_MUNB_D lab=ux}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l_MUNB_G lab=selp}
C {devices/lab_pin.sym} 1060 330 0 0 {name=l_MUNB_S lab=vssa}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l_MUNB_B lab=vssa}
T {series nmos of the nand} 980 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 300 0 0 {name=MUPA
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 330 0 0 {name=l_MUPA_D lab=upb}
C {devices/lab_pin.sym} 1540 300 0 1 {name=l_MUPA_G lab=phi2}
C {devices/lab_pin.sym} 1580 270 0 0 {name=l_MUPA_S lab=vdda}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l_MUPA_B lab=vdda}
T {nand pull-up} 1500 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 300 0 0 {name=MUPB
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l_MUPB_D lab=upb}
C {devices/lab_pin.sym} 2060 300 0 1 {name=l_MUPB_G lab=selp}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l_MUPB_S lab=vdda}
C {devices/lab_pin.sym} 2100 300 0 0 {name=l_MUPB_B lab=vdda}
T {nand pull-up} 2020 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MUIN
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l_MUIN_D lab=up}
C {devices/lab_pin.sym} -20 600 0 1 {name=l_MUIN_G lab=upb}
C {devices/lab_pin.sym} 20 630 0 0 {name=l_MUIN_S lab=vssa}
C {devices/lab_pin.sym} 20 600 0 0 {name=l_MUIN_B lab=vssa}
T {drives the reference switches} -60 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=MUIP
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 630 0 0 {name=l_MUIP_D lab=up}
C {devices/lab_pin.sym} 500 600 0 1 {name=l_MUIP_G lab=upb}
C {devices/lab_pin.sym} 540 570 0 0 {name=l_MUIP_S lab=vdda}
C {devices/lab_pin.sym} 540 600 0 0 {name=l_MUIP_B lab=vdda}
T {drives the reference switches} 460 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MDNA
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 570 0 0 {name=l_MDNA_D lab=downb}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l_MDNA_G lab=phi2}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l_MDNA_S lab=dx}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l_MDNA_B lab=vssa}
T {series nmos of the nand} 980 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 600 0 0 {name=MDNB
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 570 0 0 {name=l_MDNB_D lab=dx}
C {devices/lab_pin.sym} 1540 600 0 1 {name=l_MDNB_G lab=seln}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l_MDNB_S lab=vssa}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l_MDNB_B lab=vssa}
T {series nmos of the nand} 1500 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 600 0 0 {name=MDPA
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l_MDPA_D lab=downb}
C {devices/lab_pin.sym} 2060 600 0 1 {name=l_MDPA_G lab=phi2}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l_MDPA_S lab=vdda}
C {devices/lab_pin.sym} 2100 600 0 0 {name=l_MDPA_B lab=vdda}
T {nand pull-up} 2020 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MDPB
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l_MDPB_D lab=downb}
C {devices/lab_pin.sym} -20 900 0 1 {name=l_MDPB_G lab=seln}
C {devices/lab_pin.sym} 20 870 0 0 {name=l_MDPB_S lab=vdda}
C {devices/lab_pin.sym} 20 900 0 0 {name=l_MDPB_B lab=vdda}
T {nand pull-up} -60 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 900 0 0 {name=MDIN
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 870 0 0 {name=l_MDIN_D lab=down}
C {devices/lab_pin.sym} 500 900 0 1 {name=l_MDIN_G lab=downb}
C {devices/lab_pin.sym} 540 930 0 0 {name=l_MDIN_S lab=vssa}
C {devices/lab_pin.sym} 540 900 0 0 {name=l_MDIN_B lab=vssa}
T {drives the reference switches} 460 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 900 0 0 {name=MDIP
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 930 0 0 {name=l_MDIP_D lab=down}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l_MDIP_G lab=downb}
C {devices/lab_pin.sym} 1060 870 0 0 {name=l_MDIP_S lab=vdda}
C {devices/lab_pin.sym} 1060 900 0 0 {name=l_MDIP_B lab=vdda}
T {drives the reference switches} 980 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 900 0 0 {name=MZNA
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 870 0 0 {name=l_MZNA_D lab=midb}
C {devices/lab_pin.sym} 1540 900 0 1 {name=l_MZNA_G lab=phi1}
C {devices/lab_pin.sym} 1580 930 0 0 {name=l_MZNA_S lab=zx1}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l_MZNA_B lab=vssa}
T {first and-branch} 1500 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 900 0 0 {name=MZNB
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 870 0 0 {name=l_MZNB_D lab=zx1}
C {devices/lab_pin.sym} 2060 900 0 1 {name=l_MZNB_G lab=cal}
C {devices/lab_pin.sym} 2100 930 0 0 {name=l_MZNB_S lab=vssa}
C {devices/lab_pin.sym} 2100 900 0 0 {name=l_MZNB_B lab=vssa}
T {first and-branch} 2020 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MZNC
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l_MZNC_D lab=midb}
C {devices/lab_pin.sym} -20 1200 0 1 {name=l_MZNC_G lab=phi2}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l_MZNC_S lab=zx2}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l_MZNC_B lab=vssa}
T {second and-branch} -60 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=MZND
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 1170 0 0 {name=l_MZND_D lab=zx2}
C {devices/lab_pin.sym} 500 1200 0 1 {name=l_MZND_G lab=selz}
C {devices/lab_pin.sym} 540 1230 0 0 {name=l_MZND_S lab=vssa}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l_MZND_B lab=vssa}
T {second and-branch} 460 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1200 0 0 {name=MZPA
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 1230 0 0 {name=l_MZPA_D lab=zy}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l_MZPA_G lab=phi1}
C {devices/lab_pin.sym} 1060 1170 0 0 {name=l_MZPA_S lab=vdda}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l_MZPA_B lab=vdda}
T {pull-up, either input of the first pair} 980 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1200 0 0 {name=MZPB
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 1230 0 0 {name=l_MZPB_D lab=zy}
C {devices/lab_pin.sym} 1540 1200 0 1 {name=l_MZPB_G lab=cal}
C {devices/lab_pin.sym} 1580 1170 0 0 {name=l_MZPB_S lab=vdda}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l_MZPB_B lab=vdda}
T {pull-up, either input of the first pair} 1500 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1200 0 0 {name=MZPC
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 1230 0 0 {name=l_MZPC_D lab=midb}
C {devices/lab_pin.sym} 2060 1200 0 1 {name=l_MZPC_G lab=phi2}
C {devices/lab_pin.sym} 2100 1170 0 0 {name=l_MZPC_S lab=zy}
C {devices/lab_pin.sym} 2100 1200 0 0 {name=l_MZPC_B lab=vdda}
T {pull-up, either input of the second pair} 2020 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MZPD
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l_MZPD_D lab=midb}
C {devices/lab_pin.sym} -20 1500 0 1 {name=l_MZPD_G lab=selz}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l_MZPD_S lab=zy}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l_MZPD_B lab=vdda}
T {pull-up, either input of the second pair} -60 1560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1500 0 0 {name=MZIN
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 1470 0 0 {name=l_MZIN_D lab=mid}
C {devices/lab_pin.sym} 500 1500 0 1 {name=l_MZIN_G lab=midb}
C {devices/lab_pin.sym} 540 1530 0 0 {name=l_MZIN_S lab=vssa}
C {devices/lab_pin.sym} 540 1500 0 0 {name=l_MZIN_B lab=vssa}
T {drives the wide vcm switches} 460 1560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1500 0 0 {name=MZIP
w=4u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 1530 0 0 {name=l_MZIP_D lab=mid}
C {devices/lab_pin.sym} 1020 1500 0 1 {name=l_MZIP_G lab=midb}
C {devices/lab_pin.sym} 1060 1470 0 0 {name=l_MZIP_S lab=vdda}
C {devices/lab_pin.sym} 1060 1500 0 0 {name=l_MZIP_B lab=vdda}
T {drives the wide vcm switches} 980 1560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1500 0 0 {name=MIPN
w=12u
l=0.5u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 1470 0 0 {name=l_MIPN_D lab=gbp}
C {devices/lab_pin.sym} 1540 1500 0 1 {name=l_MIPN_G lab=track}
C {devices/lab_pin.sym} 1580 1530 0 0 {name=l_MIPN_S lab=vinp}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l_MIPN_B lab=vssa}
T {0.5 um: threshold near 0.40 V at ss and -40 C, 0.9 kohm at 0.52 V where 0.13 um gave 6.8 kohm} 1500 1560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1500 0 0 {name=MIPP
w=24u
l=0.13u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 1530 0 0 {name=l_MIPP_D lab=gbp}
C {devices/lab_pin.sym} 2060 1500 0 1 {name=l_MIPP_G lab=trackb}
C {devices/lab_pin.sym} 2100 1470 0 0 {name=l_MIPP_S lab=vinp}
C {devices/lab_pin.sym} 2100 1500 0 0 {name=l_MIPP_B lab=vdda}
T {carries mid-rail where the nmos is nearly off} 2020 1560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MINN
w=12u
l=0.5u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l_MINN_D lab=gbn}
C {devices/lab_pin.sym} -20 1800 0 1 {name=l_MINN_G lab=track}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l_MINN_S lab=vinn}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l_MINN_B lab=vssa}
T {mirror of the p side} -60 1860 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1800 0 0 {name=MINP
w=24u
l=0.13u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 1830 0 0 {name=l_MINP_D lab=gbn}
C {devices/lab_pin.sym} 500 1800 0 1 {name=l_MINP_G lab=trackb}
C {devices/lab_pin.sym} 540 1770 0 0 {name=l_MINP_S lab=vinn}
C {devices/lab_pin.sym} 540 1800 0 0 {name=l_MINP_B lab=vdda}
T {mirror of the p side} 460 1860 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1800 0 0 {name=MUPN
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 1770 0 0 {name=l_MUPN_D lab=gbp}
C {devices/lab_pin.sym} 1020 1800 0 1 {name=l_MUPN_G lab=up}
C {devices/lab_pin.sym} 1060 1830 0 0 {name=l_MUPN_S lab=vrefp}
C {devices/lab_pin.sym} 1060 1800 0 0 {name=l_MUPN_B lab=vssa}
T {0.85 V passes mainly through the pmos} 980 1860 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1800 0 0 {name=MUPP
w=6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 1830 0 0 {name=l_MUPP_D lab=gbp}
C {devices/lab_pin.sym} 1540 1800 0 1 {name=l_MUPP_G lab=upb}
C {devices/lab_pin.sym} 1580 1770 0 0 {name=l_MUPP_S lab=vrefp}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l_MUPP_B lab=vdda}
T {400 fF to vrefp in well under 1 ns} 1500 1860 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1800 0 0 {name=MUNN
w=3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 1770 0 0 {name=l_MUNN_D lab=gbn}
C {devices/lab_pin.sym} 2060 1800 0 1 {name=l_MUNN_G lab=up}
C {devices/lab_pin.sym} 2100 1830 0 0 {name=l_MUNN_S lab=vrefn}
C {devices/lab_pin.sym} 2100 1800 0 0 {name=l_MUNN_B lab=vssa}
T {400 fF to vrefn in well under 1 ns} 2020 1860 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MUNP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l_MUNP_D lab=gbn}
C {devices/lab_pin.sym} -20 2100 0 1 {name=l_MUNP_G lab=upb}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l_MUNP_S lab=vrefn}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l_MUNP_B lab=vdda}
T {weak at 0.35 V} -60 2160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2100 0 0 {name=MDPN
w=3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 2070 0 0 {name=l_MDPN_D lab=gbp}
C {devices/lab_pin.sym} 500 2100 0 1 {name=l_MDPN_G lab=down}
C {devices/lab_pin.sym} 540 2130 0 0 {name=l_MDPN_S lab=vrefn}
C {devices/lab_pin.sym} 540 2100 0 0 {name=l_MDPN_B lab=vssa}
T {crossed connection} 460 2160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2100 0 0 {name=MDPP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 2130 0 0 {name=l_MDPP_D lab=gbp}
C {devices/lab_pin.sym} 1020 2100 0 1 {name=l_MDPP_G lab=downb}
C {devices/lab_pin.sym} 1060 2070 0 0 {name=l_MDPP_S lab=vrefn}
C {devices/lab_pin.sym} 1060 2100 0 0 {name=l_MDPP_B lab=vdda}
T {weak at 0.35 V} 980 2160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2100 0 0 {name=MDNN
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 2070 0 0 {name=l_MDNN_D lab=gbn}
C {devices/lab_pin.sym} 1540 2100 0 1 {name=l_MDNN_G lab=down}
C {devices/lab_pin.sym} 1580 2130 0 0 {name=l_MDNN_S lab=vrefp}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l_MDNN_B lab=vssa}
T {crossed connection} 1500 2160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 2100 0 0 {name=MDNP
w=6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 2130 0 0 {name=l_MDNP_D lab=gbn}
C {devices/lab_pin.sym} 2060 2100 0 1 {name=l_MDNP_G lab=downb}
C {devices/lab_pin.sym} 2100 2070 0 0 {name=l_MDNP_S lab=vrefp}
C {devices/lab_pin.sym} 2100 2100 0 0 {name=l_MDNP_B lab=vdda}
T {crossed connection} 2020 2160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MZPN
w=8u
l=0.5u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l_MZPN_D lab=gbp}
C {devices/lab_pin.sym} -20 2400 0 1 {name=l_MZPN_G lab=mid}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l_MZPN_S lab=vcm}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l_MZPN_B lab=vssa}
T {0.5 um so it conducts at vcm at ss and -40 C (2.8 kohm, 155 kohm at 0.13 um)} -60 2460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2400 0 0 {name=MZPP
w=16u
l=0.13u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 2430 0 0 {name=l_MZPP_D lab=gbp}
C {devices/lab_pin.sym} 500 2400 0 1 {name=l_MZPP_G lab=midb}
C {devices/lab_pin.sym} 540 2370 0 0 {name=l_MZPP_S lab=vcm}
C {devices/lab_pin.sym} 540 2400 0 0 {name=l_MZPP_B lab=vdda}
T {carries vcm where the nmos is nearly off} 460 2460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2400 0 0 {name=MZNN
w=8u
l=0.5u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 2370 0 0 {name=l_MZNN_D lab=gbn}
C {devices/lab_pin.sym} 1020 2400 0 1 {name=l_MZNN_G lab=mid}
C {devices/lab_pin.sym} 1060 2430 0 0 {name=l_MZNN_S lab=vcm}
C {devices/lab_pin.sym} 1060 2400 0 0 {name=l_MZNN_B lab=vssa}
T {mirror of the p side} 980 2460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2400 0 0 {name=MZNP
w=16u
l=0.13u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 2430 0 0 {name=l_MZNP_D lab=gbn}
C {devices/lab_pin.sym} 1540 2400 0 1 {name=l_MZNP_G lab=midb}
C {devices/lab_pin.sym} 1580 2370 0 0 {name=l_MZNP_S lab=vcm}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l_MZNP_B lab=vdda}
T {mirror of the p side} 1500 2460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 2080 2400 0 0 {name=WGP
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 2080 2370 0 0 {name=l_WGP_c0 lab=gbp}
C {devices/lab_pin.sym} 2080 2430 0 0 {name=l_WGP_c1 lab=vssa}
T {bus along the whole array} 2020 2460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 0 2700 0 0 {name=WGN
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 0 2670 0 0 {name=l_WGN_c0 lab=gbn}
C {devices/lab_pin.sym} 0 2730 0 0 {name=l_WGN_c1 lab=vssa}
T {bus along the whole array} -60 2760 0 0 0.2 0.2 {layer=8}
