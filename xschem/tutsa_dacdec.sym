v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 290 {}
T {@symname} -95 300 0 0 0.25 0.25 {}
T {@name} -95 -30 0 0 0.25 0.25 {}
B 5 -122.5 7.5 -117.5 12.5 {name=c1 dir=in sim_pinnumber=1}
L 4 -120 10 -100 10 {}
T {c1} -95 5 0 0 0.15 0.15 {}
B 5 -122.5 27.5 -117.5 32.5 {name=c2 dir=in sim_pinnumber=2}
L 4 -120 30 -100 30 {}
T {c2} -95 25 0 0 0.15 0.15 {}
B 5 -122.5 47.5 -117.5 52.5 {name=c3 dir=in sim_pinnumber=3}
L 4 -120 50 -100 50 {}
T {c3} -95 45 0 0 0.15 0.15 {}
B 5 -122.5 67.5 -117.5 72.5 {name=c4 dir=in sim_pinnumber=4}
L 4 -120 70 -100 70 {}
T {c4} -95 65 0 0 0.15 0.15 {}
B 5 -122.5 87.5 -117.5 92.5 {name=c5 dir=in sim_pinnumber=5}
L 4 -120 90 -100 90 {}
T {c5} -95 85 0 0 0.15 0.15 {}
B 5 -122.5 107.5 -117.5 112.5 {name=c6 dir=in sim_pinnumber=6}
L 4 -120 110 -100 110 {}
T {c6} -95 105 0 0 0.15 0.15 {}
B 5 -122.5 127.5 -117.5 132.5 {name=cal dir=in sim_pinnumber=7}
L 4 -120 130 -100 130 {}
T {cal} -95 125 0 0 0.15 0.15 {}
B 5 117.5 7.5 122.5 12.5 {name=code0 dir=out sim_pinnumber=8}
L 4 100 10 120 10 {}
T {code0} 95 5 0 1 0.15 0.15 {}
B 5 117.5 27.5 122.5 32.5 {name=code1 dir=out sim_pinnumber=9}
L 4 100 30 120 30 {}
T {code1} 95 25 0 1 0.15 0.15 {}
B 5 117.5 47.5 122.5 52.5 {name=code2 dir=out sim_pinnumber=10}
L 4 100 50 120 50 {}
T {code2} 95 45 0 1 0.15 0.15 {}
B 5 117.5 67.5 122.5 72.5 {name=sp1 dir=out sim_pinnumber=11}
L 4 100 70 120 70 {}
T {sp1} 95 65 0 1 0.15 0.15 {}
B 5 117.5 87.5 122.5 92.5 {name=sn1 dir=out sim_pinnumber=12}
L 4 100 90 120 90 {}
T {sn1} 95 85 0 1 0.15 0.15 {}
B 5 117.5 107.5 122.5 112.5 {name=sz1 dir=out sim_pinnumber=13}
L 4 100 110 120 110 {}
T {sz1} 95 105 0 1 0.15 0.15 {}
B 5 117.5 127.5 122.5 132.5 {name=sp2 dir=out sim_pinnumber=14}
L 4 100 130 120 130 {}
T {sp2} 95 125 0 1 0.15 0.15 {}
B 5 117.5 147.5 122.5 152.5 {name=sn2 dir=out sim_pinnumber=15}
L 4 100 150 120 150 {}
T {sn2} 95 145 0 1 0.15 0.15 {}
B 5 117.5 167.5 122.5 172.5 {name=sz2 dir=out sim_pinnumber=16}
L 4 100 170 120 170 {}
T {sz2} 95 165 0 1 0.15 0.15 {}
B 5 117.5 187.5 122.5 192.5 {name=sp3 dir=out sim_pinnumber=17}
L 4 100 190 120 190 {}
T {sp3} 95 185 0 1 0.15 0.15 {}
B 5 117.5 207.5 122.5 212.5 {name=sn3 dir=out sim_pinnumber=18}
L 4 100 210 120 210 {}
T {sn3} 95 205 0 1 0.15 0.15 {}
B 5 117.5 227.5 122.5 232.5 {name=sz3 dir=out sim_pinnumber=19}
L 4 100 230 120 230 {}
T {sz3} 95 225 0 1 0.15 0.15 {}
B 5 117.5 247.5 122.5 252.5 {name=vdda dir=inout sim_pinnumber=20}
L 4 100 250 120 250 {}
T {vdda} 95 245 0 1 0.15 0.15 {}
B 5 117.5 267.5 122.5 272.5 {name=vssa dir=inout sim_pinnumber=21}
L 4 100 270 120 270 {}
T {vssa} 95 265 0 1 0.15 0.15 {}
