v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* mixer_bias.sym  Symbol of the tail bias block
* ==============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XB"
}
V {}
S {}
E {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 60 -30 80 -30 {}
L 4 60 0 80 0 {}
L 4 60 30 80 30 {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vcc dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=gnd dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=vbn dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=locm dir=out}
B 5 77.5 27.5 82.5 32.5 {name=rfcm dir=out}
T {vcc} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {gnd} 0 43 0 0 0.2 0.2 {hcenter=true}
T {vbn} 55 -37 0 1 0.2 0.2 {}
T {locm} 55 -7 0 1 0.2 0.2 {}
T {rfcm} 55 23 0 1 0.2 0.2 {}
T {@symname} -50 -10 0 0 0.25 0.25 {}
T {@name} 10 -95 0 0 0.2 0.2 {}
