v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tutsa_bias} 60 -140 0 0 0.4 0.4 {}
C {devices/iopin.sym} 60 -60 0 0 {name=p_vdda lab=vdda}
C {devices/iopin.sym} 60 -30 0 0 {name=p_vssa lab=vssa}

P 4 5 60 110 600 110 600 580 60 580 60 110 {dash=8}
T {CONSTANT-GM LOOP} 70 590 0 0 0.3 0.3 {}
P 4 5 610 110 880 110 880 420 610 420 610 110 {dash=8}
T {OUTPUT MIRROR} 620 430 0 0 0.3 0.3 {}
P 4 5 60 600 760 600 760 880 60 880 60 600 {dash=8}
T {START-UP} 70 890 0 0 0.3 0.3 {}
P 4 5 40 920 760 920 760 1180 40 1180 40 920 {dash=8}
T {POWER-DOWN} 50 1190 0 0 0.3 0.3 {}

N 340 200 440 200 {lab=vpg}
N 440 200 460 200 {lab=vpg}
N 440 200 440 250 {lab=vpg}
N 440 250 500 250 {lab=vpg}
N 500 230 500 250 {lab=vpg}
N 500 250 500 270 {lab=vpg}
N 500 250 640 250 {lab=vpg}
N 640 250 640 200 {lab=vpg}
N 640 200 660 200 {lab=vpg}
C {devices/lab_wire.sym} 440 250 0 0 {name=l_vpg sig_type=std_logic lab=vpg}
N 300 230 300 340 {lab=vng}
N 300 340 300 370 {lab=vng}
N 300 340 400 340 {lab=vng}
N 400 340 400 400 {lab=vng}
N 340 400 400 400 {lab=vng}
N 400 400 460 400 {lab=vng}
C {devices/lab_wire.sym} 400 340 0 1 {name=l_vng sig_type=std_logic lab=vng}
N 500 330 500 350 {lab=drain2}
N 500 350 500 370 {lab=drain2}
C {devices/lab_wire.sym} 500 350 0 1 {name=l_drain2 sig_type=std_logic lab=drain2}
N 500 430 500 450 {lab=nr}
N 500 450 500 470 {lab=nr}
C {devices/lab_wire.sym} 500 450 0 1 {name=l_nr sig_type=std_logic lab=nr}

C {sg13g2_pr/sg13_lv_pmos.sym} 320 200 0 1 {name=MP1
w=4u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 300 170 300 150 {lab=vdda}
C {devices/lab_pin.sym} 300 150 0 0 {name=l_MP1_S lab=vdda}
N 300 200 280 200 {lab=vdda}
C {devices/lab_pin.sym} 280 200 0 0 {name=l_MP1_B lab=vdda}
T {1:1 mirror} 180 245 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 400 0 1 {name=MN1
w=4u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 300 400 280 400 {lab=vssa}
C {devices/lab_pin.sym} 280 400 0 0 {name=l_MN1_B lab=vssa}
N 300 430 300 450 {lab=vssa}
C {devices/lab_pin.sym} 300 450 0 0 {name=l_MN1_S lab=vssa}
T {long, low output
conductance} 120 420 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 200 0 0 {name=MP2
w=4u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 500 170 500 150 {lab=vdda}
C {devices/lab_pin.sym} 500 150 0 0 {name=l_MP2_S lab=vdda}
N 500 200 520 200 {lab=vdda}
C {devices/lab_pin.sym} 520 200 0 1 {name=l_MP2_B lab=vdda}
T {1:1 mirror} 545 140 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 300 0 1 {name=MSN
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 540 300 560 300 {lab=pdb}
C {devices/lab_pin.sym} 560 300 0 1 {name=l_MSN_G lab=pdb}
N 500 300 480 300 {lab=vssa}
C {devices/lab_pin.sym} 480 300 0 0 {name=l_MSN_B lab=vssa}
T {opens the loop in
power-down, MN2
leaks at 85 C} 320 262 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 400 0 0 {name=MN2
w=4u
l=2u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X}
N 500 400 520 400 {lab=vssa}
C {devices/lab_pin.sym} 520 400 0 1 {name=l_MN2_B lab=vssa}
T {K = 4} 540 438 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 500 500 0 0 {name=RB
model=rppd
w=1u
l=35u
b=0
m=1
body=vssa
spiceprefix=X}
N 500 530 500 550 {lab=vssa}
C {devices/lab_pin.sym} 500 550 0 0 {name=l_RB_M lab=vssa}
T {about 10 uA at tt, constant
gm over temperature} 330 475 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/cap_cpara.sym} 620 280 0 0 {name=CW1
model=cparasitic
C=2f
spiceprefix=X}
N 620 310 620 330 {lab=vssa}
C {devices/lab_pin.sym} 620 330 0 0 {name=l_CW1_c1 lab=vssa}
T {gate wiring to the
output mirror} 630 345 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 200 0 0 {name=MP3
w=4u
l=2u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X}
N 700 170 700 150 {lab=vdda}
C {devices/lab_pin.sym} 700 150 0 0 {name=l_MP3_S lab=vdda}
N 700 200 720 200 {lab=vdda}
C {devices/lab_pin.sym} 720 200 0 1 {name=l_MP3_B lab=vdda}
T {20 uA into the OTA diode} 730 160 0 0 0.2 0.2 {layer=8}
N 700 230 700 300 {lab=ibias_ota}
N 700 300 840 300 {lab=ibias_ota}
C {devices/iopin.sym} 840 300 0 1 {name=p_ibias_ota lab=ibias_ota}

C {sg13g2_pr/sg13_lv_pmos.sym} 280 660 0 0 {name=MS1
w=0.3u
l=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 300 630 300 610 {lab=vdda}
C {devices/lab_pin.sym} 300 610 0 0 {name=l_MS1_S lab=vdda}
N 260 660 240 660 {lab=pd}
C {devices/lab_pin.sym} 240 660 0 0 {name=l_MS1_G lab=pd}
N 300 660 320 660 {lab=vdda}
C {devices/lab_pin.sym} 320 660 0 1 {name=l_MS1_B lab=vdda}
T {weak pull-up, off in power-down} 330 612 0 0 0.2 0.2 {layer=8}
N 300 690 300 720 {lab=start}
N 300 720 300 750 {lab=start}
N 300 720 480 720 {lab=start}
N 480 720 480 750 {lab=start}
N 480 720 580 720 {lab=start}
N 580 720 580 780 {lab=start}
N 580 780 620 780 {lab=start}
C {devices/lab_wire.sym} 580 720 0 1 {name=l_start sig_type=std_logic lab=start}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 780 0 0 {name=MS2
w=2u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 260 780 240 780 {lab=vng}
C {devices/lab_pin.sym} 240 780 0 0 {name=l_MS2_G lab=vng}
N 300 780 320 780 {lab=vssa}
C {devices/lab_pin.sym} 320 780 0 1 {name=l_MS2_B lab=vssa}
N 300 810 300 830 {lab=vssa}
C {devices/lab_pin.sym} 300 830 0 0 {name=l_MS2_S lab=vssa}
T {holds start low once the loop runs} 150 850 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 780 0 0 {name=MS4
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 440 780 420 780 {lab=pd}
C {devices/lab_pin.sym} 420 780 0 0 {name=l_MS4_G lab=pd}
N 480 780 500 780 {lab=vssa}
C {devices/lab_pin.sym} 500 780 0 1 {name=l_MS4_B lab=vssa}
N 480 810 480 830 {lab=vssa}
C {devices/lab_pin.sym} 480 830 0 0 {name=l_MS4_S lab=vssa}
T {keeps start low in power-down} 380 850 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 780 0 0 {name=MS3
w=1u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 660 750 660 730 {lab=vpg}
C {devices/lab_pin.sym} 660 730 0 0 {name=l_MS3_D lab=vpg}
N 660 780 680 780 {lab=vssa}
C {devices/lab_pin.sym} 680 780 0 1 {name=l_MS3_B lab=vssa}
N 660 810 660 830 {lab=vssa}
C {devices/lab_pin.sym} 660 830 0 0 {name=l_MS3_S lab=vssa}
T {kicks the PMOS gates down
from zero current} 560 845 0 0 0.2 0.2 {layer=8}

C {devices/ipin.sym} 60 1040 0 0 {name=p_pd lab=pd}
N 60 1040 160 1040 {lab=pd}
N 180 980 160 980 {lab=pd}
N 160 980 160 1100 {lab=pd}
N 160 1100 180 1100 {lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 980 0 0 {name=MIP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 220 950 220 930 {lab=vdda}
C {devices/lab_pin.sym} 220 930 0 0 {name=l_MIP_S lab=vdda}
N 220 980 240 980 {lab=vdda}
C {devices/lab_pin.sym} 240 980 0 1 {name=l_MIP_B lab=vdda}
T {local inverter} 240 925 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=MIN
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 220 1100 240 1100 {lab=vssa}
C {devices/lab_pin.sym} 240 1100 0 1 {name=l_MIN_B lab=vssa}
N 220 1130 220 1150 {lab=vssa}
C {devices/lab_pin.sym} 220 1150 0 0 {name=l_MIN_S lab=vssa}
T {local inverter} 240 1158 0 0 0.2 0.2 {layer=8}
N 220 1010 220 1040 {lab=pdb}
N 220 1040 220 1070 {lab=pdb}
N 220 1040 300 1040 {lab=pdb}
C {devices/lab_pin.sym} 300 1040 0 1 {name=l_pdb lab=pdb}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 980 0 0 {name=MDP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 460 950 460 930 {lab=vdda}
C {devices/lab_pin.sym} 460 930 0 0 {name=l_MDP_S lab=vdda}
N 420 980 400 980 {lab=pdb}
C {devices/lab_pin.sym} 400 980 0 0 {name=l_MDP_G lab=pdb}
N 460 980 480 980 {lab=vdda}
C {devices/lab_pin.sym} 480 980 0 1 {name=l_MDP_B lab=vdda}
N 460 1010 460 1030 {lab=vpg}
C {devices/lab_pin.sym} 460 1030 0 0 {name=l_MDP_D lab=vpg}
T {PMOS gates to vdda} 470 1045 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=MDN
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 620 1070 620 1050 {lab=vng}
C {devices/lab_pin.sym} 620 1050 0 0 {name=l_MDN_D lab=vng}
N 580 1100 560 1100 {lab=pd}
C {devices/lab_pin.sym} 560 1100 0 0 {name=l_MDN_G lab=pd}
N 620 1100 640 1100 {lab=vssa}
C {devices/lab_pin.sym} 640 1100 0 1 {name=l_MDN_B lab=vssa}
N 620 1130 620 1150 {lab=vssa}
C {devices/lab_pin.sym} 620 1150 0 0 {name=l_MDN_S lab=vssa}
T {NMOS gates to vssa} 650 1160 0 0 0.2 0.2 {layer=8}
