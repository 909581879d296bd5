v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tutsa_boot} 60 -260 0 0 0.4 0.4 {}
T {While phi1 is high, boot sits one booster voltage (about 0.9 vdda) above vin, so the sampling NMOS
of the sixteen units and of the four buses of one side keep a nearly constant gate-source voltage.
cal or pd hold boot at vssa. Limit of every sg13_lv device: 1.5 V between gate, drain and source
("Maximum drain-source voltage: 1.5" in the kit's sg13g2_moslv_parm.lib). At ff, 1.32 V, 85 C and
vin 0.85 V boot reaches about 2.03 V above the grounded NMOS bulk, while the switches and the booster
conduct and the drain junction of MBC is reverse-biased. The cascode MBC sees the most, about 1.4 V
for 0.1 ns at the fall of phi1.} 60 -200 0 0 0.2 0.2 {layer=8}
C {devices/ipin.sym} 60 -50 0 0 {name=p_phi1 lab=phi1}
C {devices/ipin.sym} 60 -20 0 0 {name=p_cal lab=cal}
C {devices/ipin.sym} 60 10 0 0 {name=p_pd lab=pd}
C {devices/iopin.sym} 260 -50 0 0 {name=p_vin lab=vin}
C {devices/opin.sym} 260 -20 0 0 {name=p_boot lab=boot}
C {devices/iopin.sym} 260 10 0 0 {name=p_vdda lab=vdda}
C {devices/iopin.sym} 260 40 0 0 {name=p_vssa lab=vssa}

P 4 5 40 80 800 80 800 1500 40 1500 40 80 {dash=8}
T {ENABLE AND HOLD} 50 1510 0 0 0.3 0.3 {}
P 4 5 880 80 1800 80 1800 1500 880 1500 880 80 {dash=8}
T {BOOSTER} 890 1510 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 160 0 0 {name=MRPA
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 220 130 220 110 {lab=vdda}
C {devices/lab_pin.sym} 220 110 0 0 {name=l_MRPA_S lab=vdda}
N 180 160 160 160 {lab=cal}
C {devices/lab_pin.sym} 160 160 0 0 {name=l_MRPA_G lab=cal}
N 220 160 240 160 {lab=vdda}
C {devices/lab_pin.sym} 240 160 0 1 {name=l_MRPA_B lab=vdda}
T {nor of cal and pd} 290 150 0 0 0.2 0.2 {layer=8}
N 220 190 220 230 {lab=runx}
C {devices/lab_wire.sym} 220 210 0 1 {name=l_runx sig_type=std_logic lab=runx}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=MRPB
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 180 260 160 260 {lab=pd}
C {devices/lab_pin.sym} 160 260 0 0 {name=l_MRPB_G lab=pd}
N 220 260 240 260 {lab=vdda}
C {devices/lab_pin.sym} 240 260 0 1 {name=l_MRPB_B lab=vdda}
N 220 290 220 320 {lab=run}
N 220 320 380 320 {lab=run}
N 220 320 220 350 {lab=run}
N 380 320 380 350 {lab=run}
N 380 320 460 320 {lab=run}
C {devices/lab_pin.sym} 460 320 0 1 {name=l_run lab=run}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 380 0 0 {name=MRNA
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 180 380 160 380 {lab=cal}
C {devices/lab_pin.sym} 160 380 0 0 {name=l_MRNA_G lab=cal}
N 220 380 240 380 {lab=vssa}
C {devices/lab_pin.sym} 240 380 0 1 {name=l_MRNA_B lab=vssa}
N 220 410 220 430 {lab=vssa}
C {devices/lab_pin.sym} 220 430 0 0 {name=l_MRNA_S lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 380 0 0 {name=MRNB
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 340 380 320 380 {lab=pd}
C {devices/lab_pin.sym} 320 380 0 0 {name=l_MRNB_G lab=pd}
N 380 380 400 380 {lab=vssa}
C {devices/lab_pin.sym} 400 380 0 1 {name=l_MRNB_B lab=vssa}
N 380 410 380 430 {lab=vssa}
C {devices/lab_pin.sym} 380 430 0 0 {name=l_MRNB_S lab=vssa}
T {run changes only with cal and pd} 290 440 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 540 0 0 {name=MEPA
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 220 510 220 490 {lab=vdda}
C {devices/lab_pin.sym} 220 490 0 0 {name=l_MEPA_S lab=vdda}
N 180 540 160 540 {lab=phi1}
C {devices/lab_pin.sym} 160 540 0 0 {name=l_MEPA_G lab=phi1}
N 220 540 240 540 {lab=vdda}
C {devices/lab_pin.sym} 240 540 0 1 {name=l_MEPA_B lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 540 0 0 {name=MEPB
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 380 510 380 490 {lab=vdda}
C {devices/lab_pin.sym} 380 490 0 0 {name=l_MEPB_S lab=vdda}
N 340 540 320 540 {lab=run}
C {devices/lab_pin.sym} 320 540 0 0 {name=l_MEPB_G lab=run}
N 380 540 400 540 {lab=vdda}
C {devices/lab_pin.sym} 400 540 0 1 {name=l_MEPB_B lab=vdda}
N 220 570 220 600 {lab=enb}
N 220 600 380 600 {lab=enb}
N 380 570 380 600 {lab=enb}
N 220 600 220 630 {lab=enb}
N 380 600 520 600 {lab=enb}
C {devices/lab_wire.sym} 460 600 0 1 {name=l_enb sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 660 0 0 {name=MENA
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 180 660 160 660 {lab=phi1}
C {devices/lab_pin.sym} 160 660 0 0 {name=l_MENA_G lab=phi1}
N 220 660 240 660 {lab=vssa}
C {devices/lab_pin.sym} 240 660 0 1 {name=l_MENA_B lab=vssa}
N 220 690 220 730 {lab=enx}
C {devices/lab_wire.sym} 220 710 0 1 {name=l_enx sig_type=std_logic lab=enx}
T {nand of phi1 and run;
series pair doubled} 290 650 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 760 0 0 {name=MENB
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 180 760 160 760 {lab=run}
C {devices/lab_pin.sym} 160 760 0 0 {name=l_MENB_G lab=run}
N 220 760 240 760 {lab=vssa}
C {devices/lab_pin.sym} 240 760 0 1 {name=l_MENB_B lab=vssa}
N 220 790 220 810 {lab=vssa}
C {devices/lab_pin.sym} 220 810 0 0 {name=l_MENB_S lab=vssa}

N 540 540 520 540 {lab=enb}
N 520 540 520 660 {lab=enb}
N 520 660 540 660 {lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 540 0 0 {name=MEIP
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 580 510 580 490 {lab=vdda}
C {devices/lab_pin.sym} 580 490 0 0 {name=l_MEIP_S lab=vdda}
N 580 540 600 540 {lab=vdda}
C {devices/lab_pin.sym} 600 540 0 1 {name=l_MEIP_B lab=vdda}
T {en drives the hold nand
and the gate pull pair} 640 545 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 660 0 0 {name=MEIN
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 580 660 600 660 {lab=vssa}
C {devices/lab_pin.sym} 600 660 0 1 {name=l_MEIN_B lab=vssa}
N 580 690 580 710 {lab=vssa}
C {devices/lab_pin.sym} 580 710 0 0 {name=l_MEIN_S lab=vssa}
N 580 570 580 600 {lab=en}
N 580 600 580 630 {lab=en}
N 580 600 640 600 {lab=en}
C {devices/lab_pin.sym} 640 600 0 1 {name=l_en lab=en}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 920 0 0 {name=MDAP
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 220 890 220 870 {lab=vdda}
C {devices/lab_pin.sym} 220 870 0 0 {name=l_MDAP_S lab=vdda}
N 180 920 160 920 {lab=en}
N 160 920 160 1040 {lab=en}
N 160 1040 180 1040 {lab=en}
C {devices/lab_pin.sym} 160 980 0 0 {name=l_MDA_G lab=en}
N 220 920 240 920 {lab=vdda}
C {devices/lab_pin.sym} 240 920 0 1 {name=l_MDAP_B lab=vdda}
N 220 950 220 980 {lab=enlb}
N 220 980 220 1010 {lab=enlb}
N 220 980 320 980 {lab=enlb}
C {devices/lab_wire.sym} 290 980 0 1 {name=l_enlb sig_type=std_logic lab=enlb}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1040 0 0 {name=MDAN
w=0.3u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 220 1040 240 1040 {lab=vssa}
C {devices/lab_pin.sym} 240 1040 0 1 {name=l_MDAN_B lab=vssa}
N 220 1070 220 1090 {lab=vssa}
C {devices/lab_pin.sym} 220 1090 0 0 {name=l_MDAN_S lab=vssa}
T {2 um: enl rises about 0.3 ns after en
at ff and 0.6 ns at ss, so the bottom plate
stays grounded until the input device conducts} 40 1110 0 0 0.2 0.2 {layer=8}
N 340 920 320 920 {lab=enlb}
N 320 920 320 1040 {lab=enlb}
N 320 1040 340 1040 {lab=enlb}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 920 0 0 {name=MDBP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 380 890 380 870 {lab=vdda}
C {devices/lab_pin.sym} 380 870 0 0 {name=l_MDBP_S lab=vdda}
N 380 920 400 920 {lab=vdda}
C {devices/lab_pin.sym} 400 920 0 1 {name=l_MDBP_B lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1040 0 0 {name=MDBN
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 380 1040 400 1040 {lab=vssa}
C {devices/lab_pin.sym} 400 1040 0 1 {name=l_MDBN_B lab=vssa}
N 380 1070 380 1090 {lab=vssa}
C {devices/lab_pin.sym} 380 1090 0 0 {name=l_MDBN_S lab=vssa}
N 380 950 380 980 {lab=enl}
N 380 980 380 1010 {lab=enl}
N 380 980 460 980 {lab=enl}
C {devices/lab_wire.sym} 440 980 0 1 {name=l_enl sig_type=std_logic lab=enl}

C {sg13g2_pr/sg13_lv_pmos.sym} 560 920 0 0 {name=MHPA
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 580 890 580 870 {lab=vdda}
C {devices/lab_pin.sym} 580 870 0 0 {name=l_MHPA_S lab=vdda}
N 540 920 520 920 {lab=en}
C {devices/lab_pin.sym} 520 920 0 0 {name=l_MHPA_G lab=en}
N 580 920 600 920 {lab=vdda}
C {devices/lab_pin.sym} 600 920 0 1 {name=l_MHPA_B lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 920 0 0 {name=MHPB
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 720 890 720 870 {lab=vdda}
C {devices/lab_pin.sym} 720 870 0 0 {name=l_MHPB_S lab=vdda}
N 680 920 660 920 {lab=enl}
C {devices/lab_pin.sym} 660 920 0 0 {name=l_MHPB_G lab=enl}
N 720 920 740 920 {lab=vdda}
C {devices/lab_pin.sym} 740 920 0 1 {name=l_MHPB_B lab=vdda}
T {hold = nand of en and enl: released late at the
rise of phi1, back at once at its fall. Weak pull-ups,
so bot falls over about 0.3 ns and boot can follow
top down through msw without forward-biasing it} 520 760 0 0 0.2 0.2 {layer=8}
N 580 950 580 980 {lab=hold}
N 580 980 720 980 {lab=hold}
N 720 950 720 980 {lab=hold}
N 580 980 580 1010 {lab=hold}
N 720 980 780 980 {lab=hold}
C {devices/lab_pin.sym} 780 980 0 1 {name=l_hold lab=hold}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1040 0 0 {name=MHNA
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 540 1040 520 1040 {lab=en}
C {devices/lab_pin.sym} 520 1040 0 0 {name=l_MHNA_G lab=en}
N 580 1040 600 1040 {lab=vssa}
C {devices/lab_pin.sym} 600 1040 0 1 {name=l_MHNA_B lab=vssa}
N 580 1070 580 1110 {lab=holdx}
C {devices/lab_wire.sym} 580 1090 0 1 {name=l_holdx sig_type=std_logic lab=holdx}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1140 0 0 {name=MHNB
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 540 1140 520 1140 {lab=enl}
C {devices/lab_pin.sym} 520 1140 0 0 {name=l_MHNB_G lab=enl}
N 580 1140 600 1140 {lab=vssa}
C {devices/lab_pin.sym} 600 1140 0 1 {name=l_MHNB_B lab=vssa}
N 580 1170 580 1190 {lab=vssa}
C {devices/lab_pin.sym} 580 1190 0 0 {name=l_MHNB_S lab=vssa}

C {sg13g2_pr/sg13_lv_nmos.sym} 1000 760 0 0 {name=MCAP
w=40u
l=5u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 980 760 960 760 {lab=top}
N 960 760 960 620 {lab=top}
N 1020 730 1060 730 {lab=bot}
N 1020 790 1060 790 {lab=bot}
N 1060 730 1060 900 {lab=bot}
N 1020 760 1040 760 {lab=vssa}
C {devices/lab_pin.sym} 1040 760 0 1 {name=l_MCAP_B lab=vssa}
T {booster, 2.5 pF in inversion, about ten times
the 0.25 pF of gates and line on boot; gate oxide
rather than MIM, at a tenth of the area. Its gate
sees only top minus bot, near vdda} 1100 700 0 0 0.2 0.2 {layer=8}
C {devices/lab_wire.sym} 960 680 0 0 {name=l_top sig_type=std_logic lab=top}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 420 0 0 {name=MPRE
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1020 390 1020 330 {lab=prex}
C {devices/lab_wire.sym} 1020 360 0 1 {name=l_prex sig_type=std_logic lab=prex}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MPD
w=4u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1020 270 1020 250 {lab=vdda}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l_MPD_S lab=vdda}
N 980 300 960 300 {lab=pd}
C {devices/lab_pin.sym} 960 300 0 0 {name=l_MPD_G lab=pd}
N 1020 300 1040 300 {lab=vdda}
C {devices/lab_pin.sym} 1040 300 0 1 {name=l_MPD_B lab=vdda}
T {opens the precharge in pd: the 2.5 pF of thin oxide
leaks 0.8 uA at ff and 85 C while charged, so top is
left to leak down; 4 um, twice mpre, so the pair
still recharges top within a few ns in phi2} 1080 260 0 0 0.2 0.2 {layer=8}
N 980 420 960 420 {lab=boot}
C {devices/lab_pin.sym} 960 420 0 0 {name=l_MPRE_G lab=boot}
N 1020 450 1020 620 {lab=top}
N 960 620 1020 620 {lab=top}
N 1020 420 1040 420 {lab=top}
C {devices/lab_pin.sym} 1040 420 0 1 {name=l_MPRE_B lab=top}
T {recharges top to vdda in phi2. Its well is on top, so
its vdda side is forward biased by the booster's loss
to the load, about 0.14 V for a few ns after phi1} 1080 400 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/sg13_lv_pmos.sym} 1300 560 0 1 {name=MSW
w=4u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1280 530 1280 500 {lab=top}
N 1280 500 1100 500 {lab=top}
N 1100 500 1100 620 {lab=top}
N 1020 620 1100 620 {lab=top}
N 1280 560 1260 560 {lab=top}
C {devices/lab_pin.sym} 1260 560 0 0 {name=l_MSW_B lab=top}
N 1320 560 1340 560 {lab=gatep}
C {devices/lab_pin.sym} 1340 560 0 1 {name=l_MSW_G lab=gatep}
N 1280 590 1280 640 {lab=boot}
N 1280 640 1700 640 {lab=boot}
C {devices/lab_pin.sym} 1700 640 0 1 {name=l_boot lab=boot}
T {puts top on boot; 4 um charges
the load in about 0.3 ns at ff} 1360 520 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/sg13_lv_nmos.sym} 1100 960 0 1 {name=MVIN
w=4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1080 930 1080 900 {lab=bot}
N 1060 900 1080 900 {lab=bot}
N 1120 960 1140 960 {lab=boot}
C {devices/lab_pin.sym} 1140 960 0 1 {name=l_MVIN_G lab=boot}
N 1080 960 1060 960 {lab=vssa}
C {devices/lab_pin.sym} 1060 960 0 0 {name=l_MVIN_B lab=vssa}
N 1080 990 1080 1020 {lab=vin}
C {devices/lab_pin.sym} 1080 1020 0 0 {name=l_MVIN_S lab=vin}
T {input device: carries the charge
of bot and of the boot load from vin} 1160 990 0 0 0.2 0.2 {layer=8}
C {devices/lab_wire.sym} 1060 850 0 0 {name=l_bot sig_type=std_logic lab=bot}

C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1240 0 0 {name=MHO
w=12u
l=0.13u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1020 1210 1020 1180 {lab=bot}
C {devices/lab_pin.sym} 1020 1180 0 0 {name=l_MHO_D lab=bot}
N 980 1240 960 1240 {lab=hold}
C {devices/lab_pin.sym} 960 1240 0 0 {name=l_MHO_G lab=hold}
N 1020 1240 1040 1240 {lab=vssa}
C {devices/lab_pin.sym} 1040 1240 0 1 {name=l_MHO_B lab=vssa}
N 1020 1270 1020 1290 {lab=vssa}
C {devices/lab_pin.sym} 1020 1290 0 0 {name=l_MHO_S lab=vssa}
T {grounds bot in phi2; 12 um keeps bot within
50 mV of vssa while the booster charges boot} 900 1310 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/sg13_lv_nmos.sym} 1400 860 0 0 {name=MGB
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1420 830 1420 800 {lab=gatep}
N 1380 860 1360 860 {lab=boot}
C {devices/lab_pin.sym} 1360 860 0 0 {name=l_MGB_G lab=boot}
N 1420 860 1440 860 {lab=vssa}
C {devices/lab_pin.sym} 1440 860 0 1 {name=l_MGB_B lab=vssa}
N 1420 890 1420 920 {lab=bot}
C {devices/lab_pin.sym} 1420 920 0 0 {name=l_MGB_S lab=bot}
T {holds gatep on bot while boot is high} 1460 870 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 860 0 0 {name=MGL
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1600 830 1600 800 {lab=gatep}
N 1560 860 1540 860 {lab=en}
C {devices/lab_pin.sym} 1540 860 0 0 {name=l_MGL_G lab=en}
N 1600 860 1620 860 {lab=vssa}
C {devices/lab_pin.sym} 1620 860 0 1 {name=l_MGL_B lab=vssa}
N 1600 890 1600 920 {lab=bot}
C {devices/lab_pin.sym} 1600 920 0 0 {name=l_MGL_S lab=bot}
T {turns msw on: pulls gatep
to bot, still grounded} 1560 950 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 740 0 0 {name=MGH
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1600 710 1600 690 {lab=vdda}
C {devices/lab_pin.sym} 1600 690 0 0 {name=l_MGH_S lab=vdda}
N 1560 740 1540 740 {lab=en}
C {devices/lab_pin.sym} 1540 740 0 0 {name=l_MGH_G lab=en}
N 1600 740 1620 740 {lab=vdda}
C {devices/lab_pin.sym} 1620 740 0 1 {name=l_MGH_B lab=vdda}
N 1600 770 1600 800 {lab=gatep}
N 1420 800 1600 800 {lab=gatep}
N 1600 800 1660 800 {lab=gatep}
C {devices/lab_pin.sym} 1660 800 0 1 {name=l_gatep lab=gatep}
T {turns msw off in phi2} 1640 735 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1160 0 0 {name=MBC
w=6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1420 1130 1420 1100 {lab=boot}
C {devices/lab_pin.sym} 1420 1100 0 0 {name=l_MBC_D lab=boot}
N 1380 1160 1360 1160 {lab=vdda}
C {devices/lab_pin.sym} 1360 1160 0 0 {name=l_MBC_G lab=vdda}
N 1420 1160 1440 1160 {lab=vssa}
C {devices/lab_pin.sym} 1440 1160 0 1 {name=l_MBC_B lab=vssa}
N 1420 1190 1420 1230 {lab=mid}
C {devices/lab_wire.sym} 1420 1210 0 1 {name=l_mid sig_type=std_logic lab=mid}
T {gate on vdda: mid stays below vdda, so neither
device of the pull-down sees the whole boot level.
6 um against mbo's 1 um, so mid falls no faster than
boot: mbc stays near 1.4 V at the fall of phi1, 4 um
gave 1.47 V at ff and -40 C} 1460 1120 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1260 0 0 {name=MBO
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1380 1260 1360 1260 {lab=enb}
C {devices/lab_pin.sym} 1360 1260 0 0 {name=l_MBO_G lab=enb}
N 1420 1260 1440 1260 {lab=vssa}
C {devices/lab_pin.sym} 1440 1260 0 1 {name=l_MBO_B lab=vssa}
N 1420 1290 1420 1310 {lab=vssa}
C {devices/lab_pin.sym} 1420 1310 0 0 {name=l_MBO_S lab=vssa}
T {boot to vssa in phi2, under cal and in pd} 1460 1290 0 0 0.2 0.2 {layer=8}
