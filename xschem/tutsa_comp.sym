v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 130 {}
T {@symname} -95 140 0 0 0.25 0.25 {}
T {@name} -95 -30 0 0 0.25 0.25 {}
B 5 -122.5 7.5 -117.5 12.5 {name=vinp dir=in sim_pinnumber=1}
L 4 -120 10 -100 10 {}
T {vinp} -95 5 0 0 0.15 0.15 {}
B 5 -122.5 27.5 -117.5 32.5 {name=vinn dir=in sim_pinnumber=2}
L 4 -120 30 -100 30 {}
T {vinn} -95 25 0 0 0.15 0.15 {}
B 5 -122.5 47.5 -117.5 52.5 {name=refp dir=in sim_pinnumber=3}
L 4 -120 50 -100 50 {}
T {refp} -95 45 0 0 0.15 0.15 {}
B 5 -122.5 67.5 -117.5 72.5 {name=refn dir=in sim_pinnumber=4}
L 4 -120 70 -100 70 {}
T {refn} -95 65 0 0 0.15 0.15 {}
B 5 -122.5 87.5 -117.5 92.5 {name=strobe dir=in sim_pinnumber=5}
L 4 -120 90 -100 90 {}
T {strobe} -95 85 0 0 0.15 0.15 {}
B 5 -122.5 107.5 -117.5 112.5 {name=strobeb dir=in sim_pinnumber=6}
L 4 -120 110 -100 110 {}
T {strobeb} -95 105 0 0 0.15 0.15 {}
B 5 117.5 7.5 122.5 12.5 {name=q dir=out sim_pinnumber=7}
L 4 100 10 120 10 {}
T {q} 95 5 0 1 0.15 0.15 {}
B 5 117.5 27.5 122.5 32.5 {name=qb dir=out sim_pinnumber=8}
L 4 100 30 120 30 {}
T {qb} 95 25 0 1 0.15 0.15 {}
B 5 117.5 47.5 122.5 52.5 {name=vdda dir=inout sim_pinnumber=9}
L 4 100 50 120 50 {}
T {vdda} 95 45 0 1 0.15 0.15 {}
B 5 117.5 67.5 122.5 72.5 {name=vssa dir=inout sim_pinnumber=10}
L 4 100 70 120 70 {}
T {vssa} 95 65 0 1 0.15 0.15 {}
