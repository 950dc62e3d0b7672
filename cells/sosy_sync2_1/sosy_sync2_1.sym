v {xschem version=3.4.7 file_version=1.2
* ======================================================================
* sosy_sync2_1.sym  two-stage synchroniser symbol
* ======================================================================
}
G {}
K {type=subcircuit
format="@name @@CLK @@D @@VGND @@VNB @@VPB @@VPWR @@Q @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
L 4 -20 40 -20 60 {}
L 4 20 40 20 60 {}
L 4 -80 12 -70 20 {}
L 4 -80 28 -70 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=CLK dir=in pinnumber=1 sim_pinnumber=1}
B 5 -102.5 -22.5 -97.5 -17.5 {name=D dir=in pinnumber=2 sim_pinnumber=2}
B 5 -22.5 57.5 -17.5 62.5 {name=VGND dir=inout pinnumber=3 sim_pinnumber=3}
B 5 17.5 57.5 22.5 62.5 {name=VNB dir=inout pinnumber=4 sim_pinnumber=4}
B 5 17.5 -62.5 22.5 -57.5 {name=VPB dir=inout pinnumber=5 sim_pinnumber=5}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VPWR dir=inout pinnumber=6 sim_pinnumber=6}
B 5 97.5 -22.5 102.5 -17.5 {name=Q dir=out pinnumber=7 sim_pinnumber=7}
T {@symname} 0 -6 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -58 0 0 0.2 0.2 {}
T {D} -75 -26 0 0 0.2 0.2 {}
T {CLK} -65 14 0 0 0.2 0.2 {}
T {Q} 75 -26 0 1 0.2 0.2 {}
T {VPWR} -24 -36 0 1 0.15 0.15 {}
T {VPB} 24 -36 0 0 0.15 0.15 {}
T {VGND} -24 26 0 1 0.15 0.15 {}
T {VNB} 24 26 0 0 0.15 0.15 {}
