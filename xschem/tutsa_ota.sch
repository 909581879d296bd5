v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tutsa_ota} 40 -220 0 0 0.4 0.4 {}
T {Folded cascode into a Miller second stage. The p half is drawn on the left and the n half mirrored on the right,
so inp drives outp through foldp and xp. The output common mode is set through the sinks M6CP and M6CN.} 40 -160 0 0 0.2 0.2 {layer=8}
C {devices/ipin.sym} 60 -100 0 0 {name=p_phi1e lab=phi1e}
C {devices/ipin.sym} 60 -70 0 0 {name=p_phi1eb lab=phi1eb}
C {devices/iopin.sym} 60 -40 0 0 {name=p_vdda lab=vdda}
C {devices/iopin.sym} 60 -10 0 0 {name=p_vssa lab=vssa}

P 4 5 30 90 500 90 500 690 30 690 30 90 {dash=8}
T {SECOND STAGE} 40 700 0 0 0.3 0.3 {}
P 4 5 520 90 1880 90 1880 770 520 770 520 90 {dash=8}
T {FOLDED CASCODE} 530 780 0 0 0.3 0.3 {}
P 4 5 1900 90 2370 90 2370 690 1900 690 1900 90 {dash=8}
T {SECOND STAGE} 1910 700 0 0 0.3 0.3 {}
P 4 5 30 880 1620 880 1620 1290 30 1290 30 880 {dash=8}
T {BIAS} 40 1300 0 0 0.3 0.3 {}
P 4 5 1640 880 2370 880 2370 1400 1640 1400 1640 880 {dash=8}
T {COMMON-MODE CONTROL} 1650 1410 0 0 0.3 0.3 {}
P 4 5 30 1380 1100 1380 1100 1760 30 1760 30 1380 {dash=8}
T {POWER-DOWN} 40 1770 0 0 0.3 0.3 {}
P 4 5 1120 1380 1620 1380 1620 1760 1120 1760 1120 1380 {dash=8}
T {OUTPUT SHORT} 1130 1770 0 0 0.3 0.3 {}

N 1020 560 1020 800 {lab=inp}
N 1020 800 160 800 {lab=inp}
N 1040 560 1020 560 {lab=inp}
N 1380 560 1380 800 {lab=inn}
N 1380 800 2240 800 {lab=inn}
N 1360 560 1380 560 {lab=inn}
C {devices/ipin.sym} 160 800 0 0 {name=p_inp lab=inp}
C {devices/ipin.sym} 2240 800 0 1 {name=p_inn lab=inn}

N 800 210 800 250 {lab=foldp}
N 800 250 800 270 {lab=foldp}
N 800 250 1080 250 {lab=foldp}
N 1080 250 1080 530 {lab=foldp}
C {devices/lab_wire.sym} 1080 250 0 1 {name=l_foldp sig_type=std_logic lab=foldp}
N 800 330 800 370 {lab=xp}
N 800 370 800 410 {lab=xp}
N 800 370 600 370 {lab=xp}
N 800 370 1170 370 {lab=xp}
N 600 370 600 180 {lab=xp}
N 600 180 240 180 {lab=xp}
C {devices/lab_wire.sym} 600 180 0 1 {name=l_xp sig_type=std_logic lab=xp}
N 800 470 800 500 {lab=sinkp}
N 620 500 800 500 {lab=sinkp}
C {devices/lab_wire.sym} 620 500 0 0 {name=l_sinkp sig_type=std_logic lab=sinkp}
N 800 560 800 590 {lab=foot6p}
N 620 560 800 560 {lab=foot6p}
C {devices/lab_wire.sym} 620 560 0 0 {name=l_foot6p sig_type=std_logic lab=foot6p}
N 1080 590 1080 620 {lab=tail}
N 1080 620 1200 620 {lab=tail}
N 1320 590 1320 620 {lab=tail}
N 1320 620 1200 620 {lab=tail}
N 1200 620 1200 660 {lab=tail}
C {devices/lab_wire.sym} 1200 620 0 1 {name=l_tail sig_type=std_logic lab=tail}

N 1600 210 1600 250 {lab=foldn}
N 1600 250 1600 270 {lab=foldn}
N 1600 250 1320 250 {lab=foldn}
N 1320 250 1320 530 {lab=foldn}
C {devices/lab_wire.sym} 1320 250 0 0 {name=l_foldn sig_type=std_logic lab=foldn}
N 1600 330 1600 370 {lab=xn}
N 1600 370 1600 410 {lab=xn}
N 1600 370 1800 370 {lab=xn}
N 1600 370 1230 370 {lab=xn}
N 1800 370 1800 180 {lab=xn}
N 1800 180 2160 180 {lab=xn}
C {devices/lab_wire.sym} 1800 180 0 0 {name=l_xn sig_type=std_logic lab=xn}
N 1600 470 1600 500 {lab=sinkn}
N 1780 500 1600 500 {lab=sinkn}
C {devices/lab_wire.sym} 1780 500 0 1 {name=l_sinkn sig_type=std_logic lab=sinkn}
N 1600 560 1600 590 {lab=foot6n}
N 1780 560 1600 560 {lab=foot6n}
C {devices/lab_wire.sym} 1780 560 0 1 {name=l_foot6n sig_type=std_logic lab=foot6n}

N 200 210 200 290 {lab=outp}
N 200 290 200 370 {lab=outp}
N 200 370 200 470 {lab=outp}
N 200 290 80 290 {lab=outp}
N 240 370 200 370 {lab=outp}
N 360 370 330 370 {lab=zp}
N 330 370 300 370 {lab=zp}
C {devices/lab_wire.sym} 330 370 0 0 {name=l_zp sig_type=std_logic lab=zp}
N 600 370 420 370 {lab=xp}
N 200 530 200 560 {lab=foot7p}
C {devices/lab_wire.sym} 200 560 0 1 {name=l_foot7p sig_type=std_logic lab=foot7p}
C {devices/opin.sym} 80 290 0 1 {name=p_outp lab=outp}

N 2200 210 2200 290 {lab=outn}
N 2200 290 2200 370 {lab=outn}
N 2200 370 2200 470 {lab=outn}
N 2200 290 2320 290 {lab=outn}
N 2160 370 2200 370 {lab=outn}
N 2040 370 2070 370 {lab=zn}
N 2070 370 2100 370 {lab=zn}
C {devices/lab_wire.sym} 2070 370 0 1 {name=l_zn sig_type=std_logic lab=zn}
N 1800 370 1980 370 {lab=xn}
N 2200 530 2200 560 {lab=foot7n}
C {devices/lab_wire.sym} 2200 560 0 0 {name=l_foot7n sig_type=std_logic lab=foot7n}
C {devices/opin.sym} 2320 290 0 0 {name=p_outn lab=outn}

C {sg13g2_pr/sg13_lv_pmos.sym} 220 180 0 1 {name=M2P
w=48u
l=0.36u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 200 150 200 130 {lab=vdda}
C {devices/lab_pin.sym} 200 130 0 0 {name=l_M2P_S lab=vdda}
N 200 180 180 180 {lab=vdda}
C {devices/lab_pin.sym} 180 180 0 0 {name=l_M2P_B lab=vdda}
T {300 uA, gm about 2.4 mS puts the output
pole far above crossover} 260 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 140 320 0 0 {name=CW5
model=cparasitic
C=5f
spiceprefix=X}
N 140 350 140 370 {lab=vssa}
C {devices/lab_pin.sym} 140 370 0 0 {name=l_CW5_c1 lab=vssa}
T {output wiring to the
array and the next stage} 50 390 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 270 370 1 0 {name=CCP
model=cap_cmim
w=29u
l=29u
m=1
spiceprefix=X}
T {1.26 pF, GBW above 110 MHz
at ss with cap wcs} 230 400 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 390 370 1 0 {name=RZP
model=rppd
w=2u
l=6u
b=0
m=1
body=vssa
spiceprefix=X}
T {about 830 ohm against 1/gm of 420 ohm,
LHP zero near 300 MHz lifts the
ss, -40 C margin to 70 deg} 330 290 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 500 0 1 {name=M7P
w=8u
l=1u
ng=1
m=15
model=sg13_lv_nmos
spiceprefix=X}
N 240 500 260 500 {lab=gate7}
C {devices/lab_pin.sym} 260 500 0 1 {name=l_M7P_G lab=gate7}
N 200 500 180 500 {lab=vssa}
C {devices/lab_pin.sym} 180 500 0 0 {name=l_M7P_B lab=vssa}
T {300 uA} 320 495 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 590 0 1 {name=MF7P
w=40u
l=0.13u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 240 590 260 590 {lab=pdb}
C {devices/lab_pin.sym} 260 590 0 1 {name=l_MF7P_G lab=pdb}
N 200 590 180 590 {lab=vssa}
C {devices/lab_pin.sym} 180 590 0 0 {name=l_MF7P_B lab=vssa}
N 200 620 200 640 {lab=vssa}
C {devices/lab_pin.sym} 200 640 0 0 {name=l_MF7P_S lab=vssa}
T {drops about 5 mV, and stacks
the sink off in power-down} 300 615 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/cap_cpara.sym} 600 400 0 0 {name=CW3
model=cparasitic
C=2f
spiceprefix=X}
N 600 430 600 450 {lab=vssa}
C {devices/lab_pin.sym} 600 450 0 0 {name=l_CW3_c1 lab=vssa}
T {first-stage
output wiring} 615 425 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 180 0 0 {name=M3P
w=16u
l=1u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X}
N 800 150 800 130 {lab=vdda}
C {devices/lab_pin.sym} 800 130 0 0 {name=l_M3P_S lab=vdda}
N 760 180 740 180 {lab=vbp}
C {devices/lab_pin.sym} 740 180 0 0 {name=l_M3P_G lab=vbp}
N 800 180 820 180 {lab=vdda}
C {devices/lab_pin.sym} 820 180 0 1 {name=l_M3P_B lab=vdda}
T {160 uA, 100 input plus 60 cascode, long
because its conductance loads the fold node} 890 140 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 860 280 0 0 {name=CW1
model=cparasitic
C=2f
spiceprefix=X}
N 860 310 860 330 {lab=vssa}
C {devices/lab_pin.sym} 860 330 0 0 {name=l_CW1_c1 lab=vssa}
T {fold node wiring} 880 225 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 300 0 0 {name=M4P
w=40u
l=0.5u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 760 300 740 300 {lab=vcp}
C {devices/lab_pin.sym} 740 300 0 0 {name=l_M4P_G lab=vcp}
N 800 300 820 300 {lab=vdda}
C {devices/lab_pin.sym} 820 300 0 1 {name=l_M4P_B lab=vdda}
T {cascode, long for gain, fold
pole still above 400 MHz} 900 305 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=M5P
w=24u
l=0.5u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 760 440 740 440 {lab=vcn}
C {devices/lab_pin.sym} 740 440 0 0 {name=l_M5P_G lab=vcn}
N 800 440 820 440 {lab=vssa}
C {devices/lab_pin.sym} 820 440 0 1 {name=l_M5P_B lab=vssa}
T {cascode, wide for a low
Vdsat at ss and 85 C} 895 430 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 530 0 0 {name=M6P
w=8u
l=1u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X}
N 760 530 740 530 {lab=ibias}
C {devices/lab_pin.sym} 740 530 0 0 {name=l_M6P_G lab=ibias}
N 800 530 820 530 {lab=vssa}
C {devices/lab_pin.sym} 820 530 0 1 {name=l_M6P_B lab=vssa}
T {fixed 40 uA} 895 525 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 530 0 0 {name=M6CP
w=4u
l=0.5u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X}
N 580 530 560 530 {lab=vcmn}
C {devices/lab_pin.sym} 560 530 0 0 {name=l_M6CP_G lab=vcmn}
N 620 530 640 530 {lab=vssa}
C {devices/lab_pin.sym} 640 530 0 1 {name=l_M6CP_B lab=vssa}
T {40 uA under common-mode control,
short to keep the vcmn pole high} 540 650 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 620 0 0 {name=MF6P
w=20u
l=0.13u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 760 620 740 620 {lab=pdb}
C {devices/lab_pin.sym} 740 620 0 0 {name=l_MF6P_G lab=pdb}
N 800 620 820 620 {lab=vssa}
C {devices/lab_pin.sym} 820 620 0 1 {name=l_MF6P_B lab=vssa}
N 800 650 800 670 {lab=vssa}
C {devices/lab_pin.sym} 800 670 0 0 {name=l_MF6P_S lab=vssa}
T {drops about 2 mV,
and stacks the sinks
off in power-down} 895 615 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 560 0 0 {name=M1P
w=40u
l=0.26u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1080 560 1100 560 {lab=vssa}
C {devices/lab_pin.sym} 1100 560 0 1 {name=l_M1P_B lab=vssa}
T {moderate inversion,
gm about 1.8 mS} 1090 635 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 690 0 0 {name=MT
w=8u
l=1u
ng=1
m=10
model=sg13_lv_nmos
spiceprefix=X}
N 1160 690 1140 690 {lab=ibias}
C {devices/lab_pin.sym} 1140 690 0 0 {name=l_MT_G lab=ibias}
N 1200 690 1220 690 {lab=vssa}
C {devices/lab_pin.sym} 1220 690 0 1 {name=l_MT_B lab=vssa}
N 1200 720 1200 740 {lab=vssa}
C {devices/lab_pin.sym} 1200 740 0 0 {name=l_MT_S lab=vssa}
T {200 uA tail, low Vds
at ss and -40 C} 1230 735 0 0 0.2 0.2 {layer=8}

N 1170 340 1170 460 {lab=xp}
N 1230 340 1230 460 {lab=xn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 320 3 1 {name=MSXN
w=8u
l=0.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1200 300 1200 280 {lab=phi1e}
C {devices/lab_pin.sym} 1200 280 0 0 {name=l_MSXN_G lab=phi1e}
N 1200 340 1200 360 {lab=vssa}
C {devices/lab_pin.sym} 1200 360 0 1 {name=l_MSXN_B lab=vssa}
T {first-stage short, no offset
left on the Miller caps, long
for a lower threshold} 1110 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 480 1 1 {name=MSXP
w=8u
l=0.13u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1200 500 1200 520 {lab=phi1eb}
C {devices/lab_pin.sym} 1200 520 0 0 {name=l_MSXP_G lab=phi1eb}
N 1200 460 1200 440 {lab=vdda}
C {devices/lab_pin.sym} 1200 440 0 1 {name=l_MSXP_B lab=vdda}
T {first-stage short} 1160 535 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/sg13_lv_nmos.sym} 1340 560 0 1 {name=M1N
w=40u
l=0.26u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1320 560 1300 560 {lab=vssa}
C {devices/lab_pin.sym} 1300 560 0 0 {name=l_M1N_B lab=vssa}
T {matched to M1P} 1235 636 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 1540 280 0 0 {name=CW2
model=cparasitic
C=2f
spiceprefix=X}
N 1540 310 1540 330 {lab=vssa}
C {devices/lab_pin.sym} 1540 330 0 0 {name=l_CW2_c1 lab=vssa}
T {fold node wiring} 1460 225 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 180 0 1 {name=M3N
w=16u
l=1u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X}
N 1600 150 1600 130 {lab=vdda}
C {devices/lab_pin.sym} 1600 130 0 0 {name=l_M3N_S lab=vdda}
N 1640 180 1660 180 {lab=vbp}
C {devices/lab_pin.sym} 1660 180 0 1 {name=l_M3N_G lab=vbp}
N 1600 180 1580 180 {lab=vdda}
C {devices/lab_pin.sym} 1580 180 0 0 {name=l_M3N_B lab=vdda}
T {matched to M3P} 1470 150 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 300 0 1 {name=M4N
w=40u
l=0.5u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1640 300 1660 300 {lab=vcp}
C {devices/lab_pin.sym} 1660 300 0 1 {name=l_M4N_G lab=vcp}
N 1600 300 1580 300 {lab=vdda}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l_M4N_B lab=vdda}
T {matched to M4P} 1440 305 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 440 0 1 {name=M5N
w=24u
l=0.5u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1640 440 1660 440 {lab=vcn}
C {devices/lab_pin.sym} 1660 440 0 1 {name=l_M5N_G lab=vcn}
N 1600 440 1580 440 {lab=vssa}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l_M5N_B lab=vssa}
T {matched to M5P} 1440 430 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 530 0 1 {name=M6N
w=8u
l=1u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X}
N 1640 530 1660 530 {lab=ibias}
C {devices/lab_pin.sym} 1660 530 0 1 {name=l_M6N_G lab=ibias}
N 1600 530 1580 530 {lab=vssa}
C {devices/lab_pin.sym} 1580 530 0 0 {name=l_M6N_B lab=vssa}
T {fixed 40 uA} 1450 525 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 530 0 1 {name=M6CN
w=4u
l=0.5u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X}
N 1820 530 1840 530 {lab=vcmn}
C {devices/lab_pin.sym} 1840 530 0 1 {name=l_M6CN_G lab=vcmn}
N 1780 530 1760 530 {lab=vssa}
C {devices/lab_pin.sym} 1760 530 0 0 {name=l_M6CN_B lab=vssa}
T {40 uA under common-mode control,
short to keep the vcmn pole high} 1700 650 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 620 0 1 {name=MF6N
w=20u
l=0.13u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1640 620 1660 620 {lab=pdb}
C {devices/lab_pin.sym} 1660 620 0 1 {name=l_MF6N_G lab=pdb}
N 1600 620 1580 620 {lab=vssa}
C {devices/lab_pin.sym} 1580 620 0 0 {name=l_MF6N_B lab=vssa}
N 1600 650 1600 670 {lab=vssa}
C {devices/lab_pin.sym} 1600 670 0 0 {name=l_MF6N_S lab=vssa}
T {matched to MF6P} 1420 615 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 1800 400 0 0 {name=CW4
model=cparasitic
C=2f
spiceprefix=X}
N 1800 430 1800 450 {lab=vssa}
C {devices/lab_pin.sym} 1800 450 0 0 {name=l_CW4_c1 lab=vssa}
T {first-stage
output wiring} 1730 395 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/rppd.sym} 2010 370 3 0 {name=RZN
model=rppd
w=2u
l=6u
b=0
m=1
body=vssa
spiceprefix=X}
T {matched to RZP} 1980 320 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2130 370 3 0 {name=CCN
model=cap_cmim
w=29u
l=29u
m=1
spiceprefix=X}
T {matched to CCP} 2090 400 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 180 0 0 {name=M2N
w=48u
l=0.36u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2200 150 2200 130 {lab=vdda}
C {devices/lab_pin.sym} 2200 130 0 0 {name=l_M2N_S lab=vdda}
N 2200 180 2220 180 {lab=vdda}
C {devices/lab_pin.sym} 2220 180 0 1 {name=l_M2N_B lab=vdda}
T {matched to M2P} 2060 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 2260 320 0 0 {name=CW6
model=cparasitic
C=5f
spiceprefix=X}
N 2260 350 2260 370 {lab=vssa}
C {devices/lab_pin.sym} 2260 370 0 0 {name=l_CW6_c1 lab=vssa}
T {output wiring to the
array and the next stage} 2230 390 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 500 0 0 {name=M7N
w=8u
l=1u
ng=1
m=15
model=sg13_lv_nmos
spiceprefix=X}
N 2160 500 2140 500 {lab=gate7}
C {devices/lab_pin.sym} 2140 500 0 0 {name=l_M7N_G lab=gate7}
N 2200 500 2220 500 {lab=vssa}
C {devices/lab_pin.sym} 2220 500 0 1 {name=l_M7N_B lab=vssa}
T {300 uA} 2070 470 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 590 0 0 {name=MF7N
w=40u
l=0.13u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2160 590 2140 590 {lab=pdb}
C {devices/lab_pin.sym} 2140 590 0 0 {name=l_MF7N_G lab=pdb}
N 2200 590 2220 590 {lab=vssa}
C {devices/lab_pin.sym} 2220 590 0 1 {name=l_MF7N_B lab=vssa}
N 2200 620 2200 640 {lab=vssa}
C {devices/lab_pin.sym} 2200 640 0 0 {name=l_MF7N_S lab=vssa}
T {matched to MF7P} 2050 615 0 0 0.2 0.2 {layer=8}

C {devices/iopin.sym} 60 1120 0 0 {name=p_ibias lab=ibias}
N 60 1120 200 1120 {lab=ibias}
N 200 1120 200 1140 {lab=ibias}
N 200 1140 200 1170 {lab=ibias}
N 200 1140 140 1140 {lab=ibias}
N 140 1140 140 1200 {lab=ibias}
N 140 1200 160 1200 {lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1200 0 0 {name=MB
w=8u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 200 1200 220 1200 {lab=vssa}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l_MB_B lab=vssa}
N 200 1230 200 1250 {lab=vssa}
C {devices/lab_pin.sym} 200 1250 0 0 {name=l_MB_S lab=vssa}
T {20 uA unit, long for mirror
accuracy, wide for low Vdsat} 240 1262 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/sg13_lv_pmos.sym} 500 960 0 0 {name=MPB
w=16u
l=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 520 930 520 910 {lab=vdda}
C {devices/lab_pin.sym} 520 910 0 0 {name=l_MPB_S lab=vdda}
N 520 960 540 960 {lab=vdda}
C {devices/lab_pin.sym} 540 960 0 1 {name=l_MPB_B lab=vdda}
N 520 990 520 1020 {lab=vbp}
N 520 1020 520 1050 {lab=vbp}
N 520 1020 460 1020 {lab=vbp}
N 460 1020 460 960 {lab=vbp}
N 460 960 480 960 {lab=vbp}
C {devices/lab_wire.sym} 460 1020 0 0 {name=l_vbp sig_type=std_logic lab=vbp}
T {1/8 of the fold sources} 610 955 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1080 0 0 {name=MSBP
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 480 1080 460 1080 {lab=pdb}
C {devices/lab_pin.sym} 460 1080 0 0 {name=l_MSBP_G lab=pdb}
N 520 1080 540 1080 {lab=vssa}
C {devices/lab_pin.sym} 540 1080 0 1 {name=l_MSBP_B lab=vssa}
T {opens the leg in
power-down because
long NMOS devices
leak at 85 C} 610 1062 0 0 0.2 0.2 {layer=8}
N 520 1110 520 1140 {lab=legbp}
N 520 1140 520 1170 {lab=legbp}
C {devices/lab_wire.sym} 520 1140 0 1 {name=l_legbp sig_type=std_logic lab=legbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=MBP
w=8u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 480 1200 460 1200 {lab=ibias}
C {devices/lab_pin.sym} 460 1200 0 0 {name=l_MBP_G lab=ibias}
N 520 1200 540 1200 {lab=vssa}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l_MBP_B lab=vssa}
N 520 1230 520 1250 {lab=vssa}
C {devices/lab_pin.sym} 520 1250 0 0 {name=l_MBP_S lab=vssa}
T {20 uA into the
fold-source diode} 610 1195 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/sg13_lv_pmos.sym} 820 960 0 0 {name=MPC
w=1.5u
l=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 840 930 840 910 {lab=vdda}
C {devices/lab_pin.sym} 840 910 0 0 {name=l_MPC_S lab=vdda}
N 840 960 860 960 {lab=vdda}
C {devices/lab_pin.sym} 860 960 0 1 {name=l_MPC_B lab=vdda}
N 840 990 840 1020 {lab=vcp}
N 840 1020 840 1050 {lab=vcp}
N 840 1020 780 1020 {lab=vcp}
N 780 1020 780 960 {lab=vcp}
N 780 960 800 960 {lab=vcp}
C {devices/lab_wire.sym} 780 1020 0 0 {name=l_vcp sig_type=std_logic lab=vcp}
T {weak diode sets
about 0.2 V across
the fold sources} 930 950 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1080 0 0 {name=MSBC
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 800 1080 780 1080 {lab=pdb}
C {devices/lab_pin.sym} 780 1080 0 0 {name=l_MSBC_G lab=pdb}
N 840 1080 860 1080 {lab=vssa}
C {devices/lab_pin.sym} 860 1080 0 1 {name=l_MSBC_B lab=vssa}
T {opens the leg
in power-down} 930 1075 0 0 0.2 0.2 {layer=8}
N 840 1110 840 1140 {lab=legbc}
N 840 1140 840 1170 {lab=legbc}
C {devices/lab_wire.sym} 840 1140 0 1 {name=l_legbc sig_type=std_logic lab=legbc}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1200 0 0 {name=MBC
w=4u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 800 1200 780 1200 {lab=ibias}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l_MBC_G lab=ibias}
N 840 1200 860 1200 {lab=vssa}
C {devices/lab_pin.sym} 860 1200 0 1 {name=l_MBC_B lab=vssa}
N 840 1230 840 1250 {lab=vssa}
C {devices/lab_pin.sym} 840 1250 0 0 {name=l_MBC_S lab=vssa}
T {10 uA} 930 1195 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/sg13_lv_pmos.sym} 1140 960 0 0 {name=MPN
w=8u
l=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1160 930 1160 910 {lab=vdda}
C {devices/lab_pin.sym} 1160 910 0 0 {name=l_MPN_S lab=vdda}
N 1120 960 1100 960 {lab=vbp}
C {devices/lab_pin.sym} 1100 960 0 0 {name=l_MPN_G lab=vbp}
N 1160 960 1180 960 {lab=vdda}
C {devices/lab_pin.sym} 1180 960 0 1 {name=l_MPN_B lab=vdda}
T {10 uA} 1250 955 0 0 0.2 0.2 {layer=8}
N 1160 990 1160 1140 {lab=vcn}
N 1160 1140 1160 1170 {lab=vcn}
N 1160 1140 1100 1140 {lab=vcn}
N 1100 1140 1100 1200 {lab=vcn}
N 1100 1200 1120 1200 {lab=vcn}
C {devices/lab_wire.sym} 1100 1140 0 0 {name=l_vcn sig_type=std_logic lab=vcn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1200 0 0 {name=MNC
w=1.25u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1160 1200 1180 1200 {lab=vssa}
C {devices/lab_pin.sym} 1180 1200 0 1 {name=l_MNC_B lab=vssa}
N 1160 1230 1160 1250 {lab=vssa}
C {devices/lab_pin.sym} 1160 1250 0 0 {name=l_MNC_S lab=vssa}
T {weak diode keeps the
sinks out of triode} 1250 1195 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/rppd.sym} 1400 1080 0 0 {name=RG7
model=rppd
w=0.5u
l=38u
b=0
m=1
body=vssa
spiceprefix=X}
N 1400 1050 1400 1030 {lab=ibias}
C {devices/lab_pin.sym} 1400 1030 0 0 {name=l_RG7_P lab=ibias}
N 1400 1110 1400 1130 {lab=gate7}
C {devices/lab_pin.sym} 1400 1130 0 0 {name=l_RG7_M lab=gate7}
T {20 kohm keeps the
output common mode,
coupled through the sink
gates, off ibias} 1215 1045 0 0 0.2 0.2 {layer=8}

C {devices/ipin.sym} 1680 1080 0 0 {name=p_vcmfb lab=vcmfb}
N 1680 1080 1800 1080 {lab=vcmfb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 960 0 0 {name=MCS
w=8u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1840 930 1840 910 {lab=vdda}
C {devices/lab_pin.sym} 1840 910 0 0 {name=l_MCS_S lab=vdda}
N 1800 960 1780 960 {lab=pd}
C {devices/lab_pin.sym} 1780 960 0 0 {name=l_MCS_G lab=pd}
N 1840 960 1860 960 {lab=vdda}
C {devices/lab_pin.sym} 1860 960 0 1 {name=l_MCS_B lab=vdda}
T {opens in power-down,
wide to drop little} 1930 955 0 0 0.2 0.2 {layer=8}
N 1840 990 1840 1020 {lab=cmsrc}
N 1840 1020 1840 1050 {lab=cmsrc}
C {devices/lab_wire.sym} 1840 1020 0 1 {name=l_cmsrc sig_type=std_logic lab=cmsrc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1080 0 0 {name=MCP
w=20u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1840 1080 1860 1080 {lab=vdda}
C {devices/lab_pin.sym} 1860 1080 0 1 {name=l_MCP_B lab=vdda}
T {inverts vcmfb so
the loop through two
stages is negative} 1930 1070 0 0 0.2 0.2 {layer=8}
N 1840 1110 1840 1140 {lab=vcmn}
N 1840 1140 1840 1170 {lab=vcmn}
N 1840 1140 1780 1140 {lab=vcmn}
N 1780 1140 1780 1200 {lab=vcmn}
N 1780 1200 1800 1200 {lab=vcmn}
C {devices/lab_wire.sym} 1780 1140 0 0 {name=l_vcmn sig_type=std_logic lab=vcmn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1200 0 0 {name=MCD
w=4u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1840 1200 1860 1200 {lab=vssa}
C {devices/lab_pin.sym} 1860 1200 0 1 {name=l_MCD_B lab=vssa}
N 1840 1230 1840 1250 {lab=vssa}
C {devices/lab_pin.sym} 1840 1250 0 0 {name=l_MCD_S lab=vssa}
T {20 uA at balance} 1930 1195 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/sg13_lv_pmos.sym} 2140 960 0 0 {name=MRS
w=8u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2160 930 2160 910 {lab=vdda}
C {devices/lab_pin.sym} 2160 910 0 0 {name=l_MRS_S lab=vdda}
N 2120 960 2100 960 {lab=pd}
C {devices/lab_pin.sym} 2100 960 0 0 {name=l_MRS_G lab=pd}
N 2160 960 2180 960 {lab=vdda}
C {devices/lab_pin.sym} 2180 960 0 1 {name=l_MRS_B lab=vdda}
T {replica of MCS} 2250 955 0 0 0.2 0.2 {layer=8}
N 2160 990 2160 1020 {lab=repsrc}
N 2160 1020 2160 1050 {lab=repsrc}
C {devices/lab_wire.sym} 2160 1020 0 1 {name=l_repsrc sig_type=std_logic lab=repsrc}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 1080 0 0 {name=MRP
w=20u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2160 1080 2180 1080 {lab=vdda}
C {devices/lab_pin.sym} 2180 1080 0 1 {name=l_MRP_B lab=vdda}
T {replica of MCP gives
the CMFB reference} 2250 1075 0 0 0.2 0.2 {layer=8}
N 2160 1110 2160 1140 {lab=vbcm}
N 2160 1140 2160 1170 {lab=vbcm}
N 2160 1140 2100 1140 {lab=vbcm}
N 2100 1140 2100 1080 {lab=vbcm}
N 2100 1080 2120 1080 {lab=vbcm}
N 2160 1140 2300 1140 {lab=vbcm}
C {devices/iopin.sym} 2300 1140 0 1 {name=p_vbcm lab=vbcm}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 1200 0 0 {name=MSRB
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2120 1200 2100 1200 {lab=pdb}
C {devices/lab_pin.sym} 2100 1200 0 0 {name=l_MSRB_G lab=pdb}
N 2160 1200 2180 1200 {lab=vssa}
C {devices/lab_pin.sym} 2180 1200 0 1 {name=l_MSRB_B lab=vssa}
T {opens the leg
in power-down} 2250 1195 0 0 0.2 0.2 {layer=8}
N 2160 1230 2160 1260 {lab=legrb}
N 2160 1260 2160 1290 {lab=legrb}
C {devices/lab_wire.sym} 2160 1260 0 1 {name=l_legrb sig_type=std_logic lab=legrb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 1320 0 0 {name=MRB
w=8u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2120 1320 2100 1320 {lab=ibias}
C {devices/lab_pin.sym} 2100 1320 0 0 {name=l_MRB_G lab=ibias}
N 2160 1320 2180 1320 {lab=vssa}
C {devices/lab_pin.sym} 2180 1320 0 1 {name=l_MRB_B lab=vssa}
N 2160 1350 2160 1370 {lab=vssa}
C {devices/lab_pin.sym} 2160 1370 0 0 {name=l_MRB_S lab=vssa}
T {20 uA} 2250 1315 0 0 0.2 0.2 {layer=8}

C {devices/ipin.sym} 60 1540 0 0 {name=p_pd lab=pd}
N 60 1540 200 1540 {lab=pd}
N 200 1480 200 1600 {lab=pd}
N 220 1480 200 1480 {lab=pd}
N 200 1600 220 1600 {lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1480 0 0 {name=MIP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 260 1450 260 1430 {lab=vdda}
C {devices/lab_pin.sym} 260 1430 0 0 {name=l_MIP_S lab=vdda}
N 260 1480 280 1480 {lab=vdda}
C {devices/lab_pin.sym} 280 1480 0 1 {name=l_MIP_B lab=vdda}
T {local inverter} 290 1440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1600 0 0 {name=MIN
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 260 1600 280 1600 {lab=vssa}
C {devices/lab_pin.sym} 280 1600 0 1 {name=l_MIN_B lab=vssa}
N 260 1630 260 1650 {lab=vssa}
C {devices/lab_pin.sym} 260 1650 0 0 {name=l_MIN_S lab=vssa}
T {local inverter} 290 1660 0 0 0.2 0.2 {layer=8}
N 260 1510 260 1540 {lab=pdb}
N 260 1540 260 1570 {lab=pdb}
N 260 1540 340 1540 {lab=pdb}
C {devices/lab_pin.sym} 340 1540 0 1 {name=l_pdb lab=pdb}

C {sg13g2_pr/sg13_lv_pmos.sym} 480 1480 0 0 {name=MUB
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 500 1450 500 1430 {lab=vdda}
C {devices/lab_pin.sym} 500 1430 0 0 {name=l_MUB_S lab=vdda}
N 460 1480 440 1480 {lab=pdb}
C {devices/lab_pin.sym} 440 1480 0 0 {name=l_MUB_G lab=pdb}
N 500 1480 520 1480 {lab=vdda}
C {devices/lab_pin.sym} 520 1480 0 1 {name=l_MUB_B lab=vdda}
N 500 1510 500 1530 {lab=vbp}
C {devices/lab_pin.sym} 500 1530 0 0 {name=l_MUB_D lab=vbp}
T {PMOS gates
to vdda} 510 1545 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1480 0 0 {name=MUC
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 660 1450 660 1430 {lab=vdda}
C {devices/lab_pin.sym} 660 1430 0 0 {name=l_MUC_S lab=vdda}
N 620 1480 600 1480 {lab=pdb}
C {devices/lab_pin.sym} 600 1480 0 0 {name=l_MUC_G lab=pdb}
N 660 1480 680 1480 {lab=vdda}
C {devices/lab_pin.sym} 680 1480 0 1 {name=l_MUC_B lab=vdda}
N 660 1510 660 1530 {lab=vcp}
C {devices/lab_pin.sym} 660 1530 0 0 {name=l_MUC_D lab=vcp}
T {PMOS gates
to vdda} 670 1545 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1480 0 0 {name=MUXP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 820 1450 820 1430 {lab=vdda}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l_MUXP_S lab=vdda}
N 780 1480 760 1480 {lab=pdb}
C {devices/lab_pin.sym} 760 1480 0 0 {name=l_MUXP_G lab=pdb}
N 820 1480 840 1480 {lab=vdda}
C {devices/lab_pin.sym} 840 1480 0 1 {name=l_MUXP_B lab=vdda}
N 820 1510 820 1530 {lab=xp}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l_MUXP_D lab=xp}
T {second
stage off} 830 1545 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1480 0 0 {name=MUXN
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 980 1450 980 1430 {lab=vdda}
C {devices/lab_pin.sym} 980 1430 0 0 {name=l_MUXN_S lab=vdda}
N 940 1480 920 1480 {lab=pdb}
C {devices/lab_pin.sym} 920 1480 0 0 {name=l_MUXN_G lab=pdb}
N 980 1480 1000 1480 {lab=vdda}
C {devices/lab_pin.sym} 1000 1480 0 1 {name=l_MUXN_B lab=vdda}
N 980 1510 980 1530 {lab=xn}
C {devices/lab_pin.sym} 980 1530 0 0 {name=l_MUXN_D lab=xn}
T {second
stage off} 990 1545 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/sg13_lv_nmos.sym} 480 1660 0 0 {name=MDB
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 500 1630 500 1610 {lab=ibias}
C {devices/lab_pin.sym} 500 1610 0 0 {name=l_MDB_D lab=ibias}
N 460 1660 440 1660 {lab=pd}
C {devices/lab_pin.sym} 440 1660 0 0 {name=l_MDB_G lab=pd}
N 500 1660 520 1660 {lab=vssa}
C {devices/lab_pin.sym} 520 1660 0 1 {name=l_MDB_B lab=vssa}
N 500 1690 500 1710 {lab=vssa}
C {devices/lab_pin.sym} 500 1710 0 0 {name=l_MDB_S lab=vssa}
T {NMOS gates
to vssa} 530 1722 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1660 0 0 {name=MDN
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 660 1630 660 1610 {lab=vcn}
C {devices/lab_pin.sym} 660 1610 0 0 {name=l_MDN_D lab=vcn}
N 620 1660 600 1660 {lab=pd}
C {devices/lab_pin.sym} 600 1660 0 0 {name=l_MDN_G lab=pd}
N 660 1660 680 1660 {lab=vssa}
C {devices/lab_pin.sym} 680 1660 0 1 {name=l_MDN_B lab=vssa}
N 660 1690 660 1710 {lab=vssa}
C {devices/lab_pin.sym} 660 1710 0 0 {name=l_MDN_S lab=vssa}
T {NMOS gates
to vssa} 690 1722 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1660 0 0 {name=MDC
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 820 1630 820 1610 {lab=vcmn}
C {devices/lab_pin.sym} 820 1610 0 0 {name=l_MDC_D lab=vcmn}
N 780 1660 760 1660 {lab=pd}
C {devices/lab_pin.sym} 760 1660 0 0 {name=l_MDC_G lab=pd}
N 820 1660 840 1660 {lab=vssa}
C {devices/lab_pin.sym} 840 1660 0 1 {name=l_MDC_B lab=vssa}
N 820 1690 820 1710 {lab=vssa}
C {devices/lab_pin.sym} 820 1710 0 0 {name=l_MDC_S lab=vssa}
T {NMOS gates
to vssa} 850 1722 0 0 0.2 0.2 {layer=8}

N 1330 1500 1330 1620 {lab=outp}
N 1390 1500 1390 1620 {lab=outn}
N 1330 1560 1260 1560 {lab=outp}
C {devices/lab_pin.sym} 1260 1560 0 0 {name=l_short_outp lab=outp}
N 1390 1560 1460 1560 {lab=outn}
C {devices/lab_pin.sym} 1460 1560 0 1 {name=l_short_outn lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1480 3 1 {name=MSON
w=16u
l=0.5u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1360 1460 1360 1440 {lab=phi1e}
C {devices/lab_pin.sym} 1360 1440 0 0 {name=l_MSON_G lab=phi1e}
N 1360 1500 1360 1520 {lab=vssa}
C {devices/lab_pin.sym} 1360 1520 0 1 {name=l_MSON_B lab=vssa}
T {output short, long because its lower
threshold still conducts at 0.6 V and -40 C} 1140 1395 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1640 1 1 {name=MSOP
w=16u
l=0.13u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1360 1660 1360 1680 {lab=phi1eb}
C {devices/lab_pin.sym} 1360 1680 0 0 {name=l_MSOP_G lab=phi1eb}
N 1360 1620 1360 1600 {lab=vdda}
C {devices/lab_pin.sym} 1360 1600 0 1 {name=l_MSOP_B lab=vdda}
T {output short} 1400 1670 0 0 0.2 0.2 {layer=8}
