v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tutsa_clkgen} -600 -260 0 0 0.4 0.4 {}
C {devices/ipin.sym} -600 -160 0 0 {name=p_clk lab=clk}
C {devices/ipin.sym} -600 -130 0 0 {name=p_pd lab=pd}
C {devices/opin.sym} -600 -100 0 0 {name=p_phi1 lab=phi1}
C {devices/opin.sym} -600 -70 0 0 {name=p_phi1b lab=phi1b}
C {devices/opin.sym} -600 -40 0 0 {name=p_phi1e lab=phi1e}
C {devices/opin.sym} -600 -10 0 0 {name=p_phi1eb lab=phi1eb}
C {devices/opin.sym} -600 20 0 0 {name=p_phi2 lab=phi2}
C {devices/opin.sym} -600 50 0 0 {name=p_phi2b lab=phi2b}
C {devices/opin.sym} -600 80 0 0 {name=p_strobe lab=strobe}
C {devices/opin.sym} -600 110 0 0 {name=p_strobeb lab=strobeb}
C {devices/iopin.sym} -600 140 0 0 {name=p_vdda lab=vdda}
C {devices/iopin.sym} -600 170 0 0 {name=p_vssa lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MPDN
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l_MPDN_D lab=pdb}
C {devices/lab_pin.sym} -20 0 0 1 {name=l_MPDN_G lab=pd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l_MPDN_S lab=vssa}
C {devices/lab_pin.sym} 20 0 0 0 {name=l_MPDN_B lab=vssa}
T {drives one nand input} -60 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPDP
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 30 0 0 {name=l_MPDP_D lab=pdb}
C {devices/lab_pin.sym} 500 0 0 1 {name=l_MPDP_G lab=pd}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l_MPDP_S lab=vdda}
C {devices/lab_pin.sym} 540 0 0 0 {name=l_MPDP_B lab=vdda}
T {drives one nand input} 460 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MINA
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l_MINA_D lab=clkb}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l_MINA_G lab=clk}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l_MINA_S lab=ina}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l_MINA_B lab=vssa}
T {series pair of the nand} 980 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MINB
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l_MINB_D lab=ina}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l_MINB_G lab=pdb}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l_MINB_S lab=vssa}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l_MINB_B lab=vssa}
T {series pair of the nand} 1500 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=MIPA
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l_MIPA_D lab=clkb}
C {devices/lab_pin.sym} 2060 0 0 1 {name=l_MIPA_G lab=clk}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l_MIPA_S lab=vdda}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l_MIPA_B lab=vdda}
T {nand pull-up, stops the clock in power-down} 2020 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MIPB
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l_MIPB_D lab=clkb}
C {devices/lab_pin.sym} -20 300 0 1 {name=l_MIPB_G lab=pdb}
C {devices/lab_pin.sym} 20 270 0 0 {name=l_MIPB_S lab=vdda}
C {devices/lab_pin.sym} 20 300 0 0 {name=l_MIPB_B lab=vdda}
T {nand pull-up} -60 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 300 0 0 {name=MTDN
w=0.22u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 0 {name=l_MTDN_D lab=tda}
C {devices/lab_pin.sym} 500 300 0 1 {name=l_MTDN_G lab=clkb}
C {devices/lab_pin.sym} 540 330 0 0 {name=l_MTDN_S lab=vssa}
C {devices/lab_pin.sym} 540 300 0 0 {name=l_MTDN_B lab=vssa}
T {long channel sets t_d} 460 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 300 0 0 {name=MTDP
w=1u
l=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 330 0 0 {name=l_MTDP_D lab=tda}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l_MTDP_G lab=clkb}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l_MTDP_S lab=vdda}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l_MTDP_B lab=vdda}
T {long channel sets t_d, balanced edges} 980 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1560 300 0 0 {name=CTD
model=cap_cmim
w=2.8u
l=2.8u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1560 270 0 0 {name=l_CTD_c0 lab=tda}
C {devices/lab_pin.sym} 1560 330 0 0 {name=l_CTD_c1 lab=vssa}
T {about 12 fF, t_d near 1 ns} 1500 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 300 0 0 {name=MTEN
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l_MTEN_D lab=clkdb}
C {devices/lab_pin.sym} 2060 300 0 1 {name=l_MTEN_G lab=tda}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l_MTEN_S lab=vssa}
C {devices/lab_pin.sym} 2100 300 0 0 {name=l_MTEN_B lab=vssa}
T {restores the slow edge} 2020 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MTEP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l_MTEP_D lab=clkdb}
C {devices/lab_pin.sym} -20 600 0 1 {name=l_MTEP_G lab=tda}
C {devices/lab_pin.sym} 20 570 0 0 {name=l_MTEP_S lab=vdda}
C {devices/lab_pin.sym} 20 600 0 0 {name=l_MTEP_B lab=vdda}
T {restores the slow edge} -60 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MCDN
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 570 0 0 {name=l_MCDN_D lab=clkd}
C {devices/lab_pin.sym} 500 600 0 1 {name=l_MCDN_G lab=clkdb}
C {devices/lab_pin.sym} 540 630 0 0 {name=l_MCDN_S lab=vssa}
C {devices/lab_pin.sym} 540 600 0 0 {name=l_MCDN_B lab=vssa}
T {drives two nor inputs} 460 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 600 0 0 {name=MCDP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l_MCDP_D lab=clkd}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l_MCDP_G lab=clkdb}
C {devices/lab_pin.sym} 1060 570 0 0 {name=l_MCDP_S lab=vdda}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l_MCDP_B lab=vdda}
T {drives two nor inputs} 980 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 600 0 0 {name=MANA
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 570 0 0 {name=l_MANA_D lab=x2}
C {devices/lab_pin.sym} 1540 600 0 1 {name=l_MANA_G lab=clkd}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l_MANA_S lab=vssa}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l_MANA_B lab=vssa}
T {nor pull-down} 1500 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 600 0 0 {name=MANB
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l_MANB_D lab=x2}
C {devices/lab_pin.sym} 2060 600 0 1 {name=l_MANB_G lab=p1late}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l_MANB_S lab=vssa}
C {devices/lab_pin.sym} 2100 600 0 0 {name=l_MANB_B lab=vssa}
T {nor pull-down} 2020 660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MANC
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l_MANC_D lab=x2}
C {devices/lab_pin.sym} -20 900 0 1 {name=l_MANC_G lab=pd}
C {devices/lab_pin.sym} 20 930 0 0 {name=l_MANC_S lab=vssa}
C {devices/lab_pin.sym} 20 900 0 0 {name=l_MANC_B lab=vssa}
T {holds phi2 low in power-down} -60 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 900 0 0 {name=MAPA
w=1.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 930 0 0 {name=l_MAPA_D lab=a2}
C {devices/lab_pin.sym} 500 900 0 1 {name=l_MAPA_G lab=clkd}
C {devices/lab_pin.sym} 540 870 0 0 {name=l_MAPA_S lab=vdda}
C {devices/lab_pin.sym} 540 900 0 0 {name=l_MAPA_B lab=vdda}
T {three in series, so three times wider} 460 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 900 0 0 {name=MAPB
w=1.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 930 0 0 {name=l_MAPB_D lab=b2}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l_MAPB_G lab=p1late}
C {devices/lab_pin.sym} 1060 870 0 0 {name=l_MAPB_S lab=a2}
C {devices/lab_pin.sym} 1060 900 0 0 {name=l_MAPB_B lab=vdda}
T {three in series} 980 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 900 0 0 {name=MAPC
w=1.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 930 0 0 {name=l_MAPC_D lab=x2}
C {devices/lab_pin.sym} 1540 900 0 1 {name=l_MAPC_G lab=pd}
C {devices/lab_pin.sym} 1580 870 0 0 {name=l_MAPC_S lab=b2}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l_MAPC_B lab=vdda}
T {three in series} 1500 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 900 0 0 {name=MBAN
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 870 0 0 {name=l_MBAN_D lab=x2b}
C {devices/lab_pin.sym} 2060 900 0 1 {name=l_MBAN_G lab=x2}
C {devices/lab_pin.sym} 2100 930 0 0 {name=l_MBAN_S lab=vssa}
C {devices/lab_pin.sym} 2100 900 0 0 {name=l_MBAN_B lab=vssa}
T {predriver, fan-out about four} 2020 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MBAP
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l_MBAP_D lab=x2b}
C {devices/lab_pin.sym} -20 1200 0 1 {name=l_MBAP_G lab=x2}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l_MBAP_S lab=vdda}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l_MBAP_B lab=vdda}
T {predriver} -60 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=MBBN
w=4u
l=0.13u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 1170 0 0 {name=l_MBBN_D lab=phi2}
C {devices/lab_pin.sym} 500 1200 0 1 {name=l_MBBN_G lab=x2b}
C {devices/lab_pin.sym} 540 1230 0 0 {name=l_MBBN_S lab=vssa}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l_MBBN_B lab=vssa}
T {250 fF of switch gates in 0.2 ns} 460 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1200 0 0 {name=MBBP
w=8u
l=0.13u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 1230 0 0 {name=l_MBBP_D lab=phi2}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l_MBBP_G lab=x2b}
C {devices/lab_pin.sym} 1060 1170 0 0 {name=l_MBBP_S lab=vdda}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l_MBBP_B lab=vdda}
T {250 fF of switch gates in 0.2 ns} 980 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1200 0 0 {name=MBCN
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 1170 0 0 {name=l_MBCN_D lab=x2c}
C {devices/lab_pin.sym} 1540 1200 0 1 {name=l_MBCN_G lab=x2b}
C {devices/lab_pin.sym} 1580 1230 0 0 {name=l_MBCN_S lab=vssa}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l_MBCN_B lab=vssa}
T {predriver of the complement} 1500 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1200 0 0 {name=MBCP
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 1230 0 0 {name=l_MBCP_D lab=x2c}
C {devices/lab_pin.sym} 2060 1200 0 1 {name=l_MBCP_G lab=x2b}
C {devices/lab_pin.sym} 2100 1170 0 0 {name=l_MBCP_S lab=vdda}
C {devices/lab_pin.sym} 2100 1200 0 0 {name=l_MBCP_B lab=vdda}
T {predriver of the complement} 2020 1260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MBDN
w=4u
l=0.13u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l_MBDN_D lab=phi2b}
C {devices/lab_pin.sym} -20 1500 0 1 {name=l_MBDN_G lab=x2c}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l_MBDN_S lab=vssa}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l_MBDN_B lab=vssa}
T {250 fF of switch gates} -60 1560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1500 0 0 {name=MBDP
w=8u
l=0.13u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 1530 0 0 {name=l_MBDP_D lab=phi2b}
C {devices/lab_pin.sym} 500 1500 0 1 {name=l_MBDP_G lab=x2c}
C {devices/lab_pin.sym} 540 1470 0 0 {name=l_MBDP_S lab=vdda}
C {devices/lab_pin.sym} 540 1500 0 0 {name=l_MBDP_B lab=vdda}
T {250 fF of switch gates} 460 1560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1500 0 0 {name=MDAN
w=0.22u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 1470 0 0 {name=l_MDAN_D lab=p2a}
C {devices/lab_pin.sym} 1020 1500 0 1 {name=l_MDAN_G lab=phi2}
C {devices/lab_pin.sym} 1060 1530 0 0 {name=l_MDAN_S lab=vssa}
C {devices/lab_pin.sym} 1060 1500 0 0 {name=l_MDAN_B lab=vssa}
T {long channel, 1 ns non-overlap} 980 1560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1500 0 0 {name=MDAP
w=1u
l=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 1530 0 0 {name=l_MDAP_D lab=p2a}
C {devices/lab_pin.sym} 1540 1500 0 1 {name=l_MDAP_G lab=phi2}
C {devices/lab_pin.sym} 1580 1470 0 0 {name=l_MDAP_S lab=vdda}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l_MDAP_B lab=vdda}
T {long channel, balanced edges} 1500 1560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2080 1500 0 0 {name=CDA
model=cap_cmim
w=2.6u
l=2.6u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2080 1470 0 0 {name=l_CDA_c0 lab=p2a}
C {devices/lab_pin.sym} 2080 1530 0 0 {name=l_CDA_c1 lab=vssa}
T {about 10 fF, 1 ns with the gates} 2020 1560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MDBN
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l_MDBN_D lab=p2late}
C {devices/lab_pin.sym} -20 1800 0 1 {name=l_MDBN_G lab=p2a}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l_MDBN_S lab=vssa}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l_MDBN_B lab=vssa}
T {restores the slow edge} -60 1860 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1800 0 0 {name=MDBP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 1830 0 0 {name=l_MDBP_D lab=p2late}
C {devices/lab_pin.sym} 500 1800 0 1 {name=l_MDBP_G lab=p2a}
C {devices/lab_pin.sym} 540 1770 0 0 {name=l_MDBP_S lab=vdda}
C {devices/lab_pin.sym} 540 1800 0 0 {name=l_MDBP_B lab=vdda}
T {restores the slow edge} 460 1860 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1800 0 0 {name=MENA
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 1770 0 0 {name=l_MENA_D lab=x1e}
C {devices/lab_pin.sym} 1020 1800 0 1 {name=l_MENA_G lab=clkdb}
C {devices/lab_pin.sym} 1060 1830 0 0 {name=l_MENA_S lab=vssa}
C {devices/lab_pin.sym} 1060 1800 0 0 {name=l_MENA_B lab=vssa}
T {nor pull-down} 980 1860 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1800 0 0 {name=MENB
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 1770 0 0 {name=l_MENB_D lab=x1e}
C {devices/lab_pin.sym} 1540 1800 0 1 {name=l_MENB_G lab=p2late}
C {devices/lab_pin.sym} 1580 1830 0 0 {name=l_MENB_S lab=vssa}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l_MENB_B lab=vssa}
T {nor pull-down} 1500 1860 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1800 0 0 {name=MEPA
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 1830 0 0 {name=l_MEPA_D lab=ae}
C {devices/lab_pin.sym} 2060 1800 0 1 {name=l_MEPA_G lab=clkdb}
C {devices/lab_pin.sym} 2100 1770 0 0 {name=l_MEPA_S lab=vdda}
C {devices/lab_pin.sym} 2100 1800 0 0 {name=l_MEPA_B lab=vdda}
T {two in series} 2020 1860 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MEPB
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l_MEPB_D lab=x1e}
C {devices/lab_pin.sym} -20 2100 0 1 {name=l_MEPB_G lab=p2late}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l_MEPB_S lab=ae}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l_MEPB_B lab=vdda}
T {two in series} -60 2160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2100 0 0 {name=MFAN
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 2070 0 0 {name=l_MFAN_D lab=x1eb}
C {devices/lab_pin.sym} 500 2100 0 1 {name=l_MFAN_G lab=x1e}
C {devices/lab_pin.sym} 540 2130 0 0 {name=l_MFAN_S lab=vssa}
C {devices/lab_pin.sym} 540 2100 0 0 {name=l_MFAN_B lab=vssa}
T {predriver} 460 2160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2100 0 0 {name=MFAP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 2130 0 0 {name=l_MFAP_D lab=x1eb}
C {devices/lab_pin.sym} 1020 2100 0 1 {name=l_MFAP_G lab=x1e}
C {devices/lab_pin.sym} 1060 2070 0 0 {name=l_MFAP_S lab=vdda}
C {devices/lab_pin.sym} 1060 2100 0 0 {name=l_MFAP_B lab=vdda}
T {predriver} 980 2160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2100 0 0 {name=MFBN
w=1.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 2070 0 0 {name=l_MFBN_D lab=phi1e}
C {devices/lab_pin.sym} 1540 2100 0 1 {name=l_MFBN_G lab=x1eb}
C {devices/lab_pin.sym} 1580 2130 0 0 {name=l_MFBN_S lab=vssa}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l_MFBN_B lab=vssa}
T {80 fF of top-plate switch gates} 1500 2160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 2100 0 0 {name=MFBP
w=3u
l=0.13u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 2130 0 0 {name=l_MFBP_D lab=phi1e}
C {devices/lab_pin.sym} 2060 2100 0 1 {name=l_MFBP_G lab=x1eb}
C {devices/lab_pin.sym} 2100 2070 0 0 {name=l_MFBP_S lab=vdda}
C {devices/lab_pin.sym} 2100 2100 0 0 {name=l_MFBP_B lab=vdda}
T {80 fF of top-plate switch gates} 2020 2160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MFCN
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l_MFCN_D lab=x1ec}
C {devices/lab_pin.sym} -20 2400 0 1 {name=l_MFCN_G lab=x1eb}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l_MFCN_S lab=vssa}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l_MFCN_B lab=vssa}
T {predriver of the complement, sized up with its driver} -60 2460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2400 0 0 {name=MFCP
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 2430 0 0 {name=l_MFCP_D lab=x1ec}
C {devices/lab_pin.sym} 500 2400 0 1 {name=l_MFCP_G lab=x1eb}
C {devices/lab_pin.sym} 540 2370 0 0 {name=l_MFCP_S lab=vdda}
C {devices/lab_pin.sym} 540 2400 0 0 {name=l_MFCP_B lab=vdda}
T {predriver of the complement, sized up with its driver} 460 2460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2400 0 0 {name=MFDN
w=3u
l=0.13u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 2370 0 0 {name=l_MFDN_D lab=phi1eb}
C {devices/lab_pin.sym} 1020 2400 0 1 {name=l_MFDN_G lab=x1ec}
C {devices/lab_pin.sym} 1060 2430 0 0 {name=l_MFDN_S lab=vssa}
C {devices/lab_pin.sym} 1060 2400 0 0 {name=l_MFDN_B lab=vssa}
T {250 fF of top-plate PMOS gates} 980 2460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2400 0 0 {name=MFDP
w=8u
l=0.13u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 2430 0 0 {name=l_MFDP_D lab=phi1eb}
C {devices/lab_pin.sym} 1540 2400 0 1 {name=l_MFDP_G lab=x1ec}
C {devices/lab_pin.sym} 1580 2370 0 0 {name=l_MFDP_S lab=vdda}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l_MFDP_B lab=vdda}
T {250 fF of top-plate PMOS gates, rises before phi1 falls} 1500 2460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 2400 0 0 {name=MGAN
w=0.22u
l=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 2370 0 0 {name=l_MGAN_D lab=p1ea}
C {devices/lab_pin.sym} 2060 2400 0 1 {name=l_MGAN_G lab=phi1e}
C {devices/lab_pin.sym} 2100 2430 0 0 {name=l_MGAN_S lab=vssa}
C {devices/lab_pin.sym} 2100 2400 0 0 {name=l_MGAN_B lab=vssa}
T {long channel, 0.5 ns tail of phi1} 2020 2460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=MGAP
w=1u
l=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 2730 0 0 {name=l_MGAP_D lab=p1ea}
C {devices/lab_pin.sym} -20 2700 0 1 {name=l_MGAP_G lab=phi1e}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l_MGAP_S lab=vdda}
C {devices/lab_pin.sym} 20 2700 0 0 {name=l_MGAP_B lab=vdda}
T {long channel, balanced edges} -60 2760 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 520 2700 0 0 {name=CGA
model=cap_cmim
w=1u
l=1u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 520 2670 0 0 {name=l_CGA_c0 lab=p1ea}
C {devices/lab_pin.sym} 520 2730 0 0 {name=l_CGA_c1 lab=vssa}
T {about 1.5 fF for 0.5 ns} 460 2760 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2700 0 0 {name=MGBN
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 2670 0 0 {name=l_MGBN_D lab=p1ed}
C {devices/lab_pin.sym} 1020 2700 0 1 {name=l_MGBN_G lab=p1ea}
C {devices/lab_pin.sym} 1060 2730 0 0 {name=l_MGBN_S lab=vssa}
C {devices/lab_pin.sym} 1060 2700 0 0 {name=l_MGBN_B lab=vssa}
T {restores the slow edge} 980 2760 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2700 0 0 {name=MGBP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 2730 0 0 {name=l_MGBP_D lab=p1ed}
C {devices/lab_pin.sym} 1540 2700 0 1 {name=l_MGBP_G lab=p1ea}
C {devices/lab_pin.sym} 1580 2670 0 0 {name=l_MGBP_S lab=vdda}
C {devices/lab_pin.sym} 1580 2700 0 0 {name=l_MGBP_B lab=vdda}
T {restores the slow edge} 1500 2760 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 2700 0 0 {name=MHNA
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 2670 0 0 {name=l_MHNA_D lab=x1b}
C {devices/lab_pin.sym} 2060 2700 0 1 {name=l_MHNA_G lab=phi1e}
C {devices/lab_pin.sym} 2100 2730 0 0 {name=l_MHNA_S lab=vssa}
C {devices/lab_pin.sym} 2100 2700 0 0 {name=l_MHNA_B lab=vssa}
T {nor pull-down} 2020 2760 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MHNB
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 0 0 {name=l_MHNB_D lab=x1b}
C {devices/lab_pin.sym} -20 3000 0 1 {name=l_MHNB_G lab=p1ed}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l_MHNB_S lab=vssa}
C {devices/lab_pin.sym} 20 3000 0 0 {name=l_MHNB_B lab=vssa}
T {nor pull-down} -60 3060 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3000 0 0 {name=MHPA
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 3030 0 0 {name=l_MHPA_D lab=ah}
C {devices/lab_pin.sym} 500 3000 0 1 {name=l_MHPA_G lab=phi1e}
C {devices/lab_pin.sym} 540 2970 0 0 {name=l_MHPA_S lab=vdda}
C {devices/lab_pin.sym} 540 3000 0 0 {name=l_MHPA_B lab=vdda}
T {two in series} 460 3060 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3000 0 0 {name=MHPB
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 3030 0 0 {name=l_MHPB_D lab=x1b}
C {devices/lab_pin.sym} 1020 3000 0 1 {name=l_MHPB_G lab=p1ed}
C {devices/lab_pin.sym} 1060 2970 0 0 {name=l_MHPB_S lab=ah}
C {devices/lab_pin.sym} 1060 3000 0 0 {name=l_MHPB_B lab=vdda}
T {two in series} 980 3060 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3000 0 0 {name=MJAN
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 2970 0 0 {name=l_MJAN_D lab=y1}
C {devices/lab_pin.sym} 1540 3000 0 1 {name=l_MJAN_G lab=x1b}
C {devices/lab_pin.sym} 1580 3030 0 0 {name=l_MJAN_S lab=vssa}
C {devices/lab_pin.sym} 1580 3000 0 0 {name=l_MJAN_B lab=vssa}
T {predriver} 1500 3060 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 3000 0 0 {name=MJAP
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 3030 0 0 {name=l_MJAP_D lab=y1}
C {devices/lab_pin.sym} 2060 3000 0 1 {name=l_MJAP_G lab=x1b}
C {devices/lab_pin.sym} 2100 2970 0 0 {name=l_MJAP_S lab=vdda}
C {devices/lab_pin.sym} 2100 3000 0 0 {name=l_MJAP_B lab=vdda}
T {predriver} 2020 3060 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3300 0 0 {name=MJBN
w=4u
l=0.13u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 3270 0 0 {name=l_MJBN_D lab=phi1b}
C {devices/lab_pin.sym} -20 3300 0 1 {name=l_MJBN_G lab=y1}
C {devices/lab_pin.sym} 20 3330 0 0 {name=l_MJBN_S lab=vssa}
C {devices/lab_pin.sym} 20 3300 0 0 {name=l_MJBN_B lab=vssa}
T {250 fF of switch gates} -60 3360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3300 0 0 {name=MJBP
w=8u
l=0.13u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 3330 0 0 {name=l_MJBP_D lab=phi1b}
C {devices/lab_pin.sym} 500 3300 0 1 {name=l_MJBP_G lab=y1}
C {devices/lab_pin.sym} 540 3270 0 0 {name=l_MJBP_S lab=vdda}
C {devices/lab_pin.sym} 540 3300 0 0 {name=l_MJBP_B lab=vdda}
T {250 fF of switch gates} 460 3360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3300 0 0 {name=MJCN
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 3270 0 0 {name=l_MJCN_D lab=y1b}
C {devices/lab_pin.sym} 1020 3300 0 1 {name=l_MJCN_G lab=y1}
C {devices/lab_pin.sym} 1060 3330 0 0 {name=l_MJCN_S lab=vssa}
C {devices/lab_pin.sym} 1060 3300 0 0 {name=l_MJCN_B lab=vssa}
T {predriver of the true phase} 980 3360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 3300 0 0 {name=MJCP
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 3330 0 0 {name=l_MJCP_D lab=y1b}
C {devices/lab_pin.sym} 1540 3300 0 1 {name=l_MJCP_G lab=y1}
C {devices/lab_pin.sym} 1580 3270 0 0 {name=l_MJCP_S lab=vdda}
C {devices/lab_pin.sym} 1580 3300 0 0 {name=l_MJCP_B lab=vdda}
T {predriver of the true phase} 1500 3360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 3300 0 0 {name=MJDN
w=4u
l=0.13u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 3270 0 0 {name=l_MJDN_D lab=phi1}
C {devices/lab_pin.sym} 2060 3300 0 1 {name=l_MJDN_G lab=y1b}
C {devices/lab_pin.sym} 2100 3330 0 0 {name=l_MJDN_S lab=vssa}
C {devices/lab_pin.sym} 2100 3300 0 0 {name=l_MJDN_B lab=vssa}
T {250 fF of switch gates} 2020 3360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MJDP
w=8u
l=0.13u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 3630 0 0 {name=l_MJDP_D lab=phi1}
C {devices/lab_pin.sym} -20 3600 0 1 {name=l_MJDP_G lab=y1b}
C {devices/lab_pin.sym} 20 3570 0 0 {name=l_MJDP_S lab=vdda}
C {devices/lab_pin.sym} 20 3600 0 0 {name=l_MJDP_B lab=vdda}
T {250 fF of switch gates} -60 3660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3600 0 0 {name=MKAN
w=0.22u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 3570 0 0 {name=l_MKAN_D lab=p1a}
C {devices/lab_pin.sym} 500 3600 0 1 {name=l_MKAN_G lab=phi1}
C {devices/lab_pin.sym} 540 3630 0 0 {name=l_MKAN_S lab=vssa}
C {devices/lab_pin.sym} 540 3600 0 0 {name=l_MKAN_B lab=vssa}
T {long channel, 1 ns non-overlap} 460 3660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3600 0 0 {name=MKAP
w=1u
l=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 3630 0 0 {name=l_MKAP_D lab=p1a}
C {devices/lab_pin.sym} 1020 3600 0 1 {name=l_MKAP_G lab=phi1}
C {devices/lab_pin.sym} 1060 3570 0 0 {name=l_MKAP_S lab=vdda}
C {devices/lab_pin.sym} 1060 3600 0 0 {name=l_MKAP_B lab=vdda}
T {long channel, balanced edges} 980 3660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1560 3600 0 0 {name=CKA
model=cap_cmim
w=3u
l=3u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1560 3570 0 0 {name=l_CKA_c0 lab=p1a}
C {devices/lab_pin.sym} 1560 3630 0 0 {name=l_CKA_c1 lab=vssa}
T {about 13 fF, 1 ns with the gates} 1500 3660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 3600 0 0 {name=MKBN
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 3570 0 0 {name=l_MKBN_D lab=p1late}
C {devices/lab_pin.sym} 2060 3600 0 1 {name=l_MKBN_G lab=p1a}
C {devices/lab_pin.sym} 2100 3630 0 0 {name=l_MKBN_S lab=vssa}
C {devices/lab_pin.sym} 2100 3600 0 0 {name=l_MKBN_B lab=vssa}
T {restores the slow edge} 2020 3660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3900 0 0 {name=MKBP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 3930 0 0 {name=l_MKBP_D lab=p1late}
C {devices/lab_pin.sym} -20 3900 0 1 {name=l_MKBP_G lab=p1a}
C {devices/lab_pin.sym} 20 3870 0 0 {name=l_MKBP_S lab=vdda}
C {devices/lab_pin.sym} 20 3900 0 0 {name=l_MKBP_B lab=vdda}
T {restores the slow edge} -60 3960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3900 0 0 {name=MSNA
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 3870 0 0 {name=l_MSNA_D lab=xs}
C {devices/lab_pin.sym} 500 3900 0 1 {name=l_MSNA_G lab=clkd}
C {devices/lab_pin.sym} 540 3930 0 0 {name=l_MSNA_S lab=vssa}
C {devices/lab_pin.sym} 540 3900 0 0 {name=l_MSNA_B lab=vssa}
T {nor pull-down} 460 3960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3900 0 0 {name=MSNB
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 3870 0 0 {name=l_MSNB_D lab=xs}
C {devices/lab_pin.sym} 1020 3900 0 1 {name=l_MSNB_G lab=phi1e}
C {devices/lab_pin.sym} 1060 3930 0 0 {name=l_MSNB_S lab=vssa}
C {devices/lab_pin.sym} 1060 3900 0 0 {name=l_MSNB_B lab=vssa}
T {nor pull-down} 980 3960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3900 0 0 {name=MSNC
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 3870 0 0 {name=l_MSNC_D lab=xs}
C {devices/lab_pin.sym} 1540 3900 0 1 {name=l_MSNC_G lab=pd}
C {devices/lab_pin.sym} 1580 3930 0 0 {name=l_MSNC_S lab=vssa}
C {devices/lab_pin.sym} 1580 3900 0 0 {name=l_MSNC_B lab=vssa}
T {holds strobe low in power-down} 1500 3960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 3900 0 0 {name=MSPA
w=1.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 3930 0 0 {name=l_MSPA_D lab=as}
C {devices/lab_pin.sym} 2060 3900 0 1 {name=l_MSPA_G lab=clkd}
C {devices/lab_pin.sym} 2100 3870 0 0 {name=l_MSPA_S lab=vdda}
C {devices/lab_pin.sym} 2100 3900 0 0 {name=l_MSPA_B lab=vdda}
T {three in series} 2020 3960 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4200 0 0 {name=MSPB
w=1.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 4230 0 0 {name=l_MSPB_D lab=bs}
C {devices/lab_pin.sym} -20 4200 0 1 {name=l_MSPB_G lab=phi1e}
C {devices/lab_pin.sym} 20 4170 0 0 {name=l_MSPB_S lab=as}
C {devices/lab_pin.sym} 20 4200 0 0 {name=l_MSPB_B lab=vdda}
T {three in series} -60 4260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 4200 0 0 {name=MSPC
w=1.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 4230 0 0 {name=l_MSPC_D lab=xs}
C {devices/lab_pin.sym} 500 4200 0 1 {name=l_MSPC_G lab=pd}
C {devices/lab_pin.sym} 540 4170 0 0 {name=l_MSPC_S lab=bs}
C {devices/lab_pin.sym} 540 4200 0 0 {name=l_MSPC_B lab=vdda}
T {three in series} 460 4260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 4200 0 0 {name=MUAN
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 4170 0 0 {name=l_MUAN_D lab=ys}
C {devices/lab_pin.sym} 1020 4200 0 1 {name=l_MUAN_G lab=xs}
C {devices/lab_pin.sym} 1060 4230 0 0 {name=l_MUAN_S lab=vssa}
C {devices/lab_pin.sym} 1060 4200 0 0 {name=l_MUAN_B lab=vssa}
T {predriver} 980 4260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 4200 0 0 {name=MUAP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 4230 0 0 {name=l_MUAP_D lab=ys}
C {devices/lab_pin.sym} 1540 4200 0 1 {name=l_MUAP_G lab=xs}
C {devices/lab_pin.sym} 1580 4170 0 0 {name=l_MUAP_S lab=vdda}
C {devices/lab_pin.sym} 1580 4200 0 0 {name=l_MUAP_B lab=vdda}
T {predriver} 1500 4260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 4200 0 0 {name=MUBN
w=1.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 4170 0 0 {name=l_MUBN_D lab=strobe}
C {devices/lab_pin.sym} 2060 4200 0 1 {name=l_MUBN_G lab=ys}
C {devices/lab_pin.sym} 2100 4230 0 0 {name=l_MUBN_S lab=vssa}
C {devices/lab_pin.sym} 2100 4200 0 0 {name=l_MUBN_B lab=vssa}
T {tails and resets of six comparators} 2020 4260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4500 0 0 {name=MUBP
w=3u
l=0.13u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 4530 0 0 {name=l_MUBP_D lab=strobe}
C {devices/lab_pin.sym} -20 4500 0 1 {name=l_MUBP_G lab=ys}
C {devices/lab_pin.sym} 20 4470 0 0 {name=l_MUBP_S lab=vdda}
C {devices/lab_pin.sym} 20 4500 0 0 {name=l_MUBP_B lab=vdda}
T {tails and resets of six comparators} -60 4560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4500 0 0 {name=MUCN
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 4470 0 0 {name=l_MUCN_D lab=ysb}
C {devices/lab_pin.sym} 500 4500 0 1 {name=l_MUCN_G lab=ys}
C {devices/lab_pin.sym} 540 4530 0 0 {name=l_MUCN_S lab=vssa}
C {devices/lab_pin.sym} 540 4500 0 0 {name=l_MUCN_B lab=vssa}
T {predriver of the complement} 460 4560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 4500 0 0 {name=MUCP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 4530 0 0 {name=l_MUCP_D lab=ysb}
C {devices/lab_pin.sym} 1020 4500 0 1 {name=l_MUCP_G lab=ys}
C {devices/lab_pin.sym} 1060 4470 0 0 {name=l_MUCP_S lab=vdda}
C {devices/lab_pin.sym} 1060 4500 0 0 {name=l_MUCP_B lab=vdda}
T {predriver of the complement} 980 4560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 4500 0 0 {name=MUDN
w=1.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1580 4470 0 0 {name=l_MUDN_D lab=strobeb}
C {devices/lab_pin.sym} 1540 4500 0 1 {name=l_MUDN_G lab=ysb}
C {devices/lab_pin.sym} 1580 4530 0 0 {name=l_MUDN_S lab=vssa}
C {devices/lab_pin.sym} 1580 4500 0 0 {name=l_MUDN_B lab=vssa}
T {complement for six comparators} 1500 4560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 4500 0 0 {name=MUDP
w=3u
l=0.13u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2100 4530 0 0 {name=l_MUDP_D lab=strobeb}
C {devices/lab_pin.sym} 2060 4500 0 1 {name=l_MUDP_G lab=ysb}
C {devices/lab_pin.sym} 2100 4470 0 0 {name=l_MUDP_S lab=vdda}
C {devices/lab_pin.sym} 2100 4500 0 0 {name=l_MUDP_B lab=vdda}
T {complement for six comparators} 2020 4560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 0 4800 0 0 {name=CWCK
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 0 4770 0 0 {name=l_CWCK_c0 lab=clkd}
C {devices/lab_pin.sym} 0 4830 0 0 {name=l_CWCK_c1 lab=vssa}
T {runs to two gates across the cell} -60 4860 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 520 4800 0 0 {name=CWP2
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 520 4770 0 0 {name=l_CWP2_c0 lab=p2late}
C {devices/lab_pin.sym} 520 4830 0 0 {name=l_CWP2_c1 lab=vssa}
T {feedback route} 460 4860 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 1040 4800 0 0 {name=CWP1
model=cparasitic
C=2f
spiceprefix=X}
C {devices/lab_pin.sym} 1040 4770 0 0 {name=l_CWP1_c0 lab=p1late}
C {devices/lab_pin.sym} 1040 4830 0 0 {name=l_CWP1_c1 lab=vssa}
T {feedback route} 980 4860 0 0 0.2 0.2 {layer=8}
