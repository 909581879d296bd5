v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tutsa_comp} -600 -260 0 0 0.4 0.4 {}
C {devices/ipin.sym} -600 -160 0 0 {name=p_vinp lab=vinp}
C {devices/ipin.sym} -600 -130 0 0 {name=p_vinn lab=vinn}
C {devices/ipin.sym} -600 -100 0 0 {name=p_refp lab=refp}
C {devices/ipin.sym} -600 -70 0 0 {name=p_refn lab=refn}
C {devices/ipin.sym} -600 -40 0 0 {name=p_strobe lab=strobe}
C {devices/ipin.sym} -600 -10 0 0 {name=p_strobeb lab=strobeb}
C {devices/opin.sym} -600 20 0 0 {name=p_q lab=q}
C {devices/opin.sym} -600 50 0 0 {name=p_qb lab=qb}
C {devices/iopin.sym} -600 80 0 0 {name=p_vdda lab=vdda}
C {devices/iopin.sym} -600 110 0 0 {name=p_vssa lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MTL
w=4u
l=0.13u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l_MTL_D lab=tail}
C {devices/lab_pin.sym} -20 0 0 1 {name=l_MTL_G lab=strobe}
C {devices/lab_pin.sym} 20 30 0 0 {name=l_MTL_S lab=vssa}
C {devices/lab_pin.sym} 20 0 0 0 {name=l_MTL_B lab=vssa}
T {keeps the tail low so the 0.44 V inputs conduct} -60 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MIP
w=6u
l=0.6u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l_MIP_D lab=xl}
C {devices/lab_pin.sym} 500 0 0 1 {name=l_MIP_G lab=vinp}
C {devices/lab_pin.sym} 540 30 0 0 {name=l_MIP_S lab=tail}
C {devices/lab_pin.sym} 540 0 0 0 {name=l_MIP_B lab=vssa}
T {3.6 um^2 each, about 7 mV offset sigma} 460 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MRN
w=6u
l=0.6u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l_MRN_D lab=xl}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l_MRN_G lab=refn}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l_MRN_S lab=tail}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l_MRN_B lab=vssa}
T {matches the signal pair} 980 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MIN
w=6u
l=0.6u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l_MIN_D lab=xr}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l_MIN_G lab=vinn}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l_MIN_S lab=tail}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l_MIN_B lab=vssa}
T {3.6 um^2 each, about 7 mV offset sigma} 1500 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=MRP
w=6u
l=0.6u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l_MRP_D lab=xr}
C {devices/lab_pin.sym} 2060 0 0 1 {name=l_MRP_G lab=refp}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l_MRP_S lab=tail}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l_MRP_B lab=vssa}
T {matches the signal pair} 2020 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNL
w=2u
l=0.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l_MNL_D lab=outl}
C {devices/lab_pin.sym} -20 300 0 1 {name=l_MNL_G lab=outr}
C {devices/lab_pin.sym} 20 330 0 0 {name=l_MNL_S lab=xl}
C {devices/lab_pin.sym} 20 300 0 0 {name=l_MNL_B lab=vssa}
T {regenerative pair, sized for offset} -60 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 300 0 0 {name=MNR
w=2u
l=0.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 0 {name=l_MNR_D lab=outr}
C {devices/lab_pin.sym} 500 300 0 1 {name=l_MNR_G lab=outl}
C {devices/lab_pin.sym} 540 330 0 0 {name=l_MNR_S lab=xr}
C {devices/lab_pin.sym} 540 300 0 0 {name=l_MNR_B lab=vssa}
T {regenerative pair, sized for offset} 460 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 300 0 0 {name=MPL
w=2u
l=0.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 330 0 0 {name=l_MPL_D lab=outl}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l_MPL_G lab=outr}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l_MPL_S lab=vdda}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l_MPL_B lab=vdda}
T {regenerative pair, sized for offset} 980 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 300 0 0 {name=MPR
w=2u
l=0.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 330 0 0 {name=l_MPR_D lab=outr}
C {devices/lab_pin.sym} 1540 300 0 1 {name=l_MPR_G lab=outl}
C {devices/lab_pin.sym} 1580 270 0 0 {name=l_MPR_S lab=vdda}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l_MPR_B lab=vdda}
T {regenerative pair, sized for offset} 1500 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 300 0 0 {name=MSL
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l_MSL_D lab=outl}
C {devices/lab_pin.sym} 2060 300 0 1 {name=l_MSL_G lab=strobe}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l_MSL_S lab=vdda}
C {devices/lab_pin.sym} 2100 300 0 0 {name=l_MSL_B lab=vdda}
T {precharge within the 47 ns of phi1} 2020 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MSR
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l_MSR_D lab=outr}
C {devices/lab_pin.sym} -20 600 0 1 {name=l_MSR_G lab=strobe}
C {devices/lab_pin.sym} 20 570 0 0 {name=l_MSR_S lab=vdda}
C {devices/lab_pin.sym} 20 600 0 0 {name=l_MSR_B lab=vdda}
T {precharge} -60 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=MXL
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 630 0 0 {name=l_MXL_D lab=xl}
C {devices/lab_pin.sym} 500 600 0 1 {name=l_MXL_G lab=strobe}
C {devices/lab_pin.sym} 540 570 0 0 {name=l_MXL_S lab=vdda}
C {devices/lab_pin.sym} 540 600 0 0 {name=l_MXL_B lab=vdda}
T {precharge, clears the memory of the last decision} 460 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 600 0 0 {name=MXR
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l_MXR_D lab=xr}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l_MXR_G lab=strobe}
C {devices/lab_pin.sym} 1060 570 0 0 {name=l_MXR_S lab=vdda}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l_MXR_B lab=vdda}
T {precharge, clears the memory of the last decision} 980 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 600 0 0 {name=MOLN
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 570 0 0 {name=l_MOLN_D lab=il}
C {devices/lab_pin.sym} 1540 600 0 1 {name=l_MOLN_G lab=outl}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l_MOLN_S lab=vssa}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l_MOLN_B lab=vssa}
T {equal load on both sides} 1500 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 600 0 0 {name=MOLP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l_MOLP_D lab=il}
C {devices/lab_pin.sym} 2060 600 0 1 {name=l_MOLP_G lab=outl}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l_MOLP_S lab=vdda}
C {devices/lab_pin.sym} 2100 600 0 0 {name=l_MOLP_B lab=vdda}
T {equal load on both sides} 2020 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MORN
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l_MORN_D lab=ir}
C {devices/lab_pin.sym} -20 900 0 1 {name=l_MORN_G lab=outr}
C {devices/lab_pin.sym} 20 930 0 0 {name=l_MORN_S lab=vssa}
C {devices/lab_pin.sym} 20 900 0 0 {name=l_MORN_B lab=vssa}
T {equal load on both sides} -60 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 900 0 0 {name=MORP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 930 0 0 {name=l_MORP_D lab=ir}
C {devices/lab_pin.sym} 500 900 0 1 {name=l_MORP_G lab=outr}
C {devices/lab_pin.sym} 540 870 0 0 {name=l_MORP_S lab=vdda}
C {devices/lab_pin.sym} 540 900 0 0 {name=l_MORP_B lab=vdda}
T {equal load on both sides} 460 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 900 0 0 {name=MQNA
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 870 0 0 {name=l_MQNA_D lab=q}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l_MQNA_G lab=ir}
C {devices/lab_pin.sym} 1060 930 0 0 {name=l_MQNA_S lab=vssa}
C {devices/lab_pin.sym} 1060 900 0 0 {name=l_MQNA_B lab=vssa}
T {nor pull-down} 980 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 900 0 0 {name=MQNB
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 870 0 0 {name=l_MQNB_D lab=q}
C {devices/lab_pin.sym} 1540 900 0 1 {name=l_MQNB_G lab=qb}
C {devices/lab_pin.sym} 1580 930 0 0 {name=l_MQNB_S lab=vssa}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l_MQNB_B lab=vssa}
T {nor pull-down} 1500 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 900 0 0 {name=MQPA
w=1.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 930 0 0 {name=l_MQPA_D lab=pq}
C {devices/lab_pin.sym} 2060 900 0 1 {name=l_MQPA_G lab=ir}
C {devices/lab_pin.sym} 2100 870 0 0 {name=l_MQPA_S lab=vdda}
C {devices/lab_pin.sym} 2100 900 0 0 {name=l_MQPA_B lab=vdda}
T {two in series, drives the decoder} 2020 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MQPB
w=1.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l_MQPB_D lab=q}
C {devices/lab_pin.sym} -20 1200 0 1 {name=l_MQPB_G lab=qb}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l_MQPB_S lab=pq}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l_MQPB_B lab=vdda}
T {two in series} -60 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=MBNA
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 1170 0 0 {name=l_MBNA_D lab=qb}
C {devices/lab_pin.sym} 500 1200 0 1 {name=l_MBNA_G lab=il}
C {devices/lab_pin.sym} 540 1230 0 0 {name=l_MBNA_S lab=vssa}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l_MBNA_B lab=vssa}
T {nor pull-down, mirror of q} 460 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=MBNB
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 1170 0 0 {name=l_MBNB_D lab=qb}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l_MBNB_G lab=q}
C {devices/lab_pin.sym} 1060 1230 0 0 {name=l_MBNB_S lab=vssa}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l_MBNB_B lab=vssa}
T {nor pull-down} 980 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1200 0 0 {name=MBPA
w=1.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 1230 0 0 {name=l_MBPA_D lab=pb}
C {devices/lab_pin.sym} 1540 1200 0 1 {name=l_MBPA_G lab=il}
C {devices/lab_pin.sym} 1580 1170 0 0 {name=l_MBPA_S lab=vdda}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l_MBPA_B lab=vdda}
T {two in series} 1500 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1200 0 0 {name=MBPB
w=1.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 1230 0 0 {name=l_MBPB_D lab=qb}
C {devices/lab_pin.sym} 2060 1200 0 1 {name=l_MBPB_G lab=q}
C {devices/lab_pin.sym} 2100 1170 0 0 {name=l_MBPB_S lab=pb}
C {devices/lab_pin.sym} 2100 1200 0 0 {name=l_MBPB_B lab=vdda}
T {two in series} 2020 1260 0 0 0.2 0.2 {layer=8}
