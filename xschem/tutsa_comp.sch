v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tutsa_comp} 380 -260 0 0 0.4 0.4 {}
T {Every gate sees the same local RC, so the kick of the strobe edge moves the four gates alike and the
threshold keeps the symmetry of the two pairs whatever drives the pins.} 380 -200 0 0 0.2 0.2 {layer=8}
P 4 5 370 250 670 250 670 570 370 570 370 250 {dash=8}
T {GATE ISOLATION} 380 580 0 0 0.3 0.3 {}
P 4 5 690 -90 1320 -90 1320 570 690 570 690 -90 {dash=8}
T {STRONGARM} 700 580 0 0 0.3 0.3 {}
P 4 5 1330 250 1630 250 1630 570 1330 570 1330 250 {dash=8}
T {GATE ISOLATION} 1340 580 0 0 0.3 0.3 {}
P 4 5 1680 -90 2240 -90 2240 570 1680 570 1680 -90 {dash=8}
T {OUTPUT INVERTERS AND LATCH} 1690 580 0 0 0.3 0.3 {}

N 400 300 470 300 {lab=vinp}
N 530 300 640 300 {lab=gip}
N 640 300 780 300 {lab=gip}
N 460 470 530 470 {lab=refn}
N 590 470 660 470 {lab=grn}
N 960 300 960 350 {lab=grn}
N 960 350 660 350 {lab=grn}
N 660 350 660 470 {lab=grn}
N 1600 300 1530 300 {lab=vinn}
N 1470 300 1360 300 {lab=gin}
N 1360 300 1220 300 {lab=gin}
N 1540 470 1470 470 {lab=refp}
N 1410 470 1340 470 {lab=grp}
N 1040 300 1040 350 {lab=grp}
N 1040 350 1340 350 {lab=grp}
N 1340 350 1340 470 {lab=grp}

N 920 30 920 70 {lab=outl}
N 1080 30 1080 70 {lab=outr}
N 880 0 880 100 {lab=outr}
N 1120 0 1120 100 {lab=outl}
N 920 40 1120 40 {lab=outl}
N 1080 60 880 60 {lab=outr}
N 780 30 780 50 {lab=outl}
N 780 50 920 50 {lab=outl}
N 1220 30 1220 50 {lab=outr}
N 1220 50 1080 50 {lab=outr}
N 920 130 920 270 {lab=xl}
N 1080 130 1080 270 {lab=xr}
N 820 270 820 200 {lab=xl}
N 820 200 920 200 {lab=xl}
N 1180 270 1180 200 {lab=xr}
N 1180 200 1080 200 {lab=xr}
N 740 230 740 250 {lab=xl}
N 740 250 820 250 {lab=xl}
N 1260 230 1260 250 {lab=xr}
N 1260 250 1180 250 {lab=xr}
N 820 330 820 400 {lab=tail}
N 920 330 920 400 {lab=tail}
N 1080 330 1080 400 {lab=tail}
N 1180 330 1180 400 {lab=tail}
N 820 400 1180 400 {lab=tail}
N 1000 430 1000 400 {lab=tail}

N 1220 50 1780 50 {lab=outr}
N 1120 90 1700 90 {lab=outl}
N 1700 90 1700 300 {lab=outl}
N 1700 300 1780 300 {lab=outl}
N 1780 0 1780 100 {lab=outr}
N 1820 30 1820 70 {lab=ir}
N 1780 250 1780 350 {lab=outl}
N 1820 280 1820 320 {lab=il}
N 1820 60 1900 60 {lab=ir}
N 1900 0 1900 200 {lab=ir}
N 1900 0 1980 0 {lab=ir}
N 1900 200 1980 200 {lab=ir}
N 2020 30 2020 70 {lab=pq}
N 2020 130 2020 170 {lab=q}
N 2020 150 2140 150 {lab=q}
N 2140 150 2140 170 {lab=q}
N 2140 150 2200 150 {lab=q}
N 1820 300 1900 300 {lab=il}
N 1900 300 1900 500 {lab=il}
N 1900 300 1980 300 {lab=il}
N 1900 500 1980 500 {lab=il}
N 2020 330 2020 370 {lab=pb}
N 2020 430 2020 470 {lab=qb}
N 2020 450 2140 450 {lab=qb}
N 2140 450 2140 470 {lab=qb}
N 2140 450 2200 450 {lab=qb}

C {devices/ipin.sym} 400 300 0 0 {name=p_vinp lab=vinp}
C {devices/ipin.sym} 1600 300 0 1 {name=p_vinn lab=vinn}
C {devices/ipin.sym} 1540 470 0 1 {name=p_refp lab=refp}
C {devices/ipin.sym} 460 470 0 0 {name=p_refn lab=refn}
C {devices/ipin.sym} 400 -120 0 0 {name=p_strobe lab=strobe}
C {devices/ipin.sym} 400 -90 0 0 {name=p_strobeb lab=strobeb}
C {devices/opin.sym} 2200 150 0 0 {name=p_q lab=q}
C {devices/opin.sym} 2200 450 0 0 {name=p_qb lab=qb}
C {devices/iopin.sym} 400 -60 0 0 {name=p_vdda lab=vdda}
C {devices/iopin.sym} 400 -30 0 0 {name=p_vssa lab=vssa}
T {strobeb is not used} 420 -95 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/rppd.sym} 500 300 3 0 {name=RIP
model=rppd
w=1u
l=7.4u
b=0
m=1
body=vssa
spiceprefix=X}
T {about 2 kohm, with CIP 0.2 ns} 450 230 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 640 330 0 0 {name=CIP
model=cap_cmim
w=8.1u
l=8.1u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 640 360 0 0 {name=l_CIP lab=vssa}
T {about 100 fF, takes the kick} 520 380 0 0 0.2 0.2 {layer=8}
C {devices/lab_wire.sym} 780 300 0 1 {name=l_gip sig_type=std_logic lab=gip}
C {sg13g2_pr/rppd.sym} 560 470 3 0 {name=RRN
model=rppd
w=1u
l=7.4u
b=0
m=1
body=vssa
spiceprefix=X}
T {matches RIP} 520 420 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 660 500 0 0 {name=CRN
model=cap_cmim
w=8.1u
l=8.1u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 660 530 0 0 {name=l_CRN lab=vssa}
T {matches CIP} 540 540 0 0 0.2 0.2 {layer=8}
C {devices/lab_wire.sym} 660 470 0 1 {name=l_grn sig_type=std_logic lab=grn}

C {sg13g2_pr/rppd.sym} 1500 300 1 0 {name=RIN
model=rppd
w=1u
l=7.4u
b=0
m=1
body=vssa
spiceprefix=X}
T {matches RIP} 1460 230 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1360 330 0 0 {name=CIN
model=cap_cmim
w=8.1u
l=8.1u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1360 360 0 0 {name=l_CIN lab=vssa}
T {matches CIP} 1380 380 0 0 0.2 0.2 {layer=8}
C {devices/lab_wire.sym} 1220 300 0 0 {name=l_gin sig_type=std_logic lab=gin}
C {sg13g2_pr/rppd.sym} 1440 470 1 0 {name=RRP
model=rppd
w=1u
l=7.4u
b=0
m=1
body=vssa
spiceprefix=X}
T {matches RIP} 1420 420 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1340 500 0 0 {name=CRP
model=cap_cmim
w=8.1u
l=8.1u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1340 530 0 0 {name=l_CRP lab=vssa}
T {matches CIP} 1380 540 0 0 0.2 0.2 {layer=8}
C {devices/lab_wire.sym} 1340 470 0 0 {name=l_grp sig_type=std_logic lab=grp}

C {sg13g2_pr/sg13_lv_pmos.sym} 760 0 0 0 {name=MSL
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 740 0 0 0 {name=l_MSL_G lab=strobe}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l_MSL_S lab=vdda}
C {devices/lab_pin.sym} 780 0 0 1 {name=l_MSL_B lab=vdda}
T {precharge within phi1} 700 -70 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPL
w=2u
l=0.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l_MPL_S lab=vdda}
C {devices/lab_pin.sym} 920 0 0 1 {name=l_MPL_B lab=vdda}
T {regenerative pair} 860 -70 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 1 {name=MPR
w=2u
l=0.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1080 -30 0 1 {name=l_MPR_S lab=vdda}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l_MPR_B lab=vdda}
T {regenerative pair} 1040 -70 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 0 0 1 {name=MSR
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l_MSR_G lab=strobe}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l_MSR_S lab=vdda}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l_MSR_B lab=vdda}
T {precharge} 1200 -70 0 0 0.2 0.2 {layer=8}
C {devices/lab_wire.sym} 920 70 0 1 {name=l_outl sig_type=std_logic lab=outl}
C {devices/lab_wire.sym} 1080 70 0 0 {name=l_outr sig_type=std_logic lab=outr}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MNL
w=2u
l=0.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 920 100 0 1 {name=l_MNL_B lab=vssa}
T {regenerative pair, sized for offset} 720 110 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 1 {name=MNR
w=2u
l=0.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l_MNR_B lab=vssa}
T {regenerative pair, sized for offset} 1130 110 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=MXL
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 700 200 0 0 {name=l_MXL_G lab=strobe}
C {devices/lab_pin.sym} 740 170 0 0 {name=l_MXL_S lab=vdda}
C {devices/lab_pin.sym} 740 200 0 1 {name=l_MXL_B lab=vdda}
T {precharge, clears the last decision} 700 140 0 0 0.2 0.2 {layer=8}
C {devices/lab_wire.sym} 820 200 0 0 {name=l_xl sig_type=std_logic lab=xl}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 200 0 1 {name=MXR
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1300 200 0 1 {name=l_MXR_G lab=strobe}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l_MXR_S lab=vdda}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l_MXR_B lab=vdda}
T {precharge, clears the last decision} 1140 140 0 0 0.2 0.2 {layer=8}
C {devices/lab_wire.sym} 1180 200 0 1 {name=l_xr sig_type=std_logic lab=xr}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MIP
w=6u
l=0.6u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 300 0 1 {name=l_MIP_B lab=vssa}
T {3.6 um^2 each, about 7 mV offset sigma} 700 510 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 300 0 1 {name=MRN
w=6u
l=0.6u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 920 300 0 0 {name=l_MRN_B lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 300 0 0 {name=MRP
w=6u
l=0.6u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1080 300 0 1 {name=l_MRP_B lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 1 {name=MIN
w=6u
l=0.6u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l_MIN_B lab=vssa}
T {all four pairs alike, so the threshold holds at equal gates} 700 530 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/sg13_lv_nmos.sym} 980 460 0 0 {name=MTL
w=4u
l=0.13u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 960 460 0 0 {name=l_MTL_G lab=strobe}
C {devices/lab_pin.sym} 1000 490 0 0 {name=l_MTL_S lab=vssa}
C {devices/lab_pin.sym} 1000 460 0 1 {name=l_MTL_B lab=vssa}
T {keeps the tail low so the 0.44 V inputs conduct} 1010 440 0 0 0.2 0.2 {layer=8}
C {devices/lab_wire.sym} 1000 400 0 0 {name=l_tail sig_type=std_logic lab=tail}

C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MORP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l_MORP_S lab=vdda}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l_MORP_B lab=vdda}
T {equal load on both sides} 1700 -70 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MORN
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l_MORN_S lab=vssa}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l_MORN_B lab=vssa}
C {devices/lab_wire.sym} 1820 30 0 1 {name=l_ir sig_type=std_logic lab=ir}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 250 0 0 {name=MOLP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 220 0 0 {name=l_MOLP_S lab=vdda}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l_MOLP_B lab=vdda}
T {equal load on both sides} 1700 180 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 350 0 0 {name=MOLN
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 380 0 0 {name=l_MOLN_S lab=vssa}
C {devices/lab_pin.sym} 1820 350 0 1 {name=l_MOLN_B lab=vssa}
C {devices/lab_wire.sym} 1820 280 0 1 {name=l_il sig_type=std_logic lab=il}

C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MQPA
w=1.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l_MQPA_S lab=vdda}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l_MQPA_B lab=vdda}
T {two in series, drives the decoder} 2040 -40 0 0 0.2 0.2 {layer=8}
C {devices/lab_wire.sym} 2020 30 0 1 {name=l_pq sig_type=std_logic lab=pq}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 100 0 0 {name=MQPB
w=1.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l_MQPB_G lab=qb}
C {devices/lab_pin.sym} 2020 100 0 1 {name=l_MQPB_B lab=vdda}
T {two in series} 2040 90 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MQNA
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l_MQNA_S lab=vssa}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l_MQNA_B lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 200 0 0 {name=MQNB
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 200 0 0 {name=l_MQNB_G lab=qb}
C {devices/lab_pin.sym} 2140 230 0 0 {name=l_MQNB_S lab=vssa}
C {devices/lab_pin.sym} 2140 200 0 1 {name=l_MQNB_B lab=vssa}
T {nor pull-downs} 2160 190 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MBPA
w=1.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l_MBPA_S lab=vdda}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l_MBPA_B lab=vdda}
T {mirror of q} 2040 260 0 0 0.2 0.2 {layer=8}
C {devices/lab_wire.sym} 2020 330 0 1 {name=l_pb sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=MBPB
w=1.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l_MBPB_G lab=q}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l_MBPB_B lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=MBNA
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2020 530 0 0 {name=l_MBNA_S lab=vssa}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l_MBNA_B lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 500 0 0 {name=MBNB
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 500 0 0 {name=l_MBNB_G lab=q}
C {devices/lab_pin.sym} 2140 530 0 0 {name=l_MBNB_S lab=vssa}
C {devices/lab_pin.sym} 2140 500 0 1 {name=l_MBNB_B lab=vssa}
