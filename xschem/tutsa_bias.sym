v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 70 {}
T {@symname} -95 80 0 0 0.25 0.25 {}
T {@name} -95 -30 0 0 0.25 0.25 {}
B 5 -122.5 7.5 -117.5 12.5 {name=pd dir=in sim_pinnumber=1}
L 4 -120 10 -100 10 {}
T {pd} -95 5 0 0 0.15 0.15 {}
B 5 117.5 7.5 122.5 12.5 {name=ibias_ota dir=inout sim_pinnumber=2}
L 4 100 10 120 10 {}
T {ibias_ota} 95 5 0 1 0.15 0.15 {}
B 5 117.5 27.5 122.5 32.5 {name=vdda dir=inout sim_pinnumber=3}
L 4 100 30 120 30 {}
T {vdda} 95 25 0 1 0.15 0.15 {}
B 5 117.5 47.5 122.5 52.5 {name=vssa dir=inout sim_pinnumber=4}
L 4 100 50 120 50 {}
T {vssa} 95 45 0 1 0.15 0.15 {}
