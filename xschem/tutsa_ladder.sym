v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 210 {}
T {@symname} -95 220 0 0 0.25 0.25 {}
T {@name} -95 -30 0 0 0.25 0.25 {}
B 5 -122.5 7.5 -117.5 12.5 {name=pd dir=in sim_pinnumber=1}
L 4 -120 10 -100 10 {}
T {pd} -95 5 0 0 0.15 0.15 {}
B 5 117.5 7.5 122.5 12.5 {name=t3 dir=out sim_pinnumber=2}
L 4 100 10 120 10 {}
T {t3} 95 5 0 1 0.15 0.15 {}
B 5 117.5 27.5 122.5 32.5 {name=t5 dir=out sim_pinnumber=3}
L 4 100 30 120 30 {}
T {t5} 95 25 0 1 0.15 0.15 {}
B 5 117.5 47.5 122.5 52.5 {name=t7 dir=out sim_pinnumber=4}
L 4 100 50 120 50 {}
T {t7} 95 45 0 1 0.15 0.15 {}
B 5 117.5 67.5 122.5 72.5 {name=t9 dir=out sim_pinnumber=5}
L 4 100 70 120 70 {}
T {t9} 95 65 0 1 0.15 0.15 {}
B 5 117.5 87.5 122.5 92.5 {name=t11 dir=out sim_pinnumber=6}
L 4 100 90 120 90 {}
T {t11} 95 85 0 1 0.15 0.15 {}
B 5 117.5 107.5 122.5 112.5 {name=t13 dir=out sim_pinnumber=7}
L 4 100 110 120 110 {}
T {t13} 95 105 0 1 0.15 0.15 {}
B 5 117.5 127.5 122.5 132.5 {name=vrefp_lad dir=inout sim_pinnumber=8}
L 4 100 130 120 130 {}
T {vrefp_lad} 95 125 0 1 0.15 0.15 {}
B 5 117.5 147.5 122.5 152.5 {name=vrefn_lad dir=inout sim_pinnumber=9}
L 4 100 150 120 150 {}
T {vrefn_lad} 95 145 0 1 0.15 0.15 {}
B 5 117.5 167.5 122.5 172.5 {name=vdda dir=inout sim_pinnumber=10}
L 4 100 170 120 170 {}
T {vdda} 95 165 0 1 0.15 0.15 {}
B 5 117.5 187.5 122.5 192.5 {name=vssa dir=inout sim_pinnumber=11}
L 4 100 190 120 190 {}
T {vssa} 95 185 0 1 0.15 0.15 {}
