v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* mixer_core.sym  Symbol of the Gilbert-cell mixer core
* ==============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XDUT"
}
V {}
S {}
E {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 50 -80 50 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vcc dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=gnd dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=rfp dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=rfn dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=lop dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=lon dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=ifp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=ifn dir=out}
T {vcc} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {gnd} 0 63 0 0 0.2 0.2 {hcenter=true}
T {rfp} -75 -57 0 0 0.2 0.2 {}
T {rfn} -75 -27 0 0 0.2 0.2 {}
T {lop} -75 13 0 0 0.2 0.2 {}
T {lon} -75 43 0 0 0.2 0.2 {}
T {ifp} 75 -27 0 1 0.2 0.2 {}
T {ifn} 75 13 0 1 0.2 0.2 {}
T {@symname} -50 -10 0 0 0.25 0.25 {}
T {@name} 10 -115 0 0 0.2 0.2 {}
