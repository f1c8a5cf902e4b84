* fingers, a hand-written netlist in the form of Magic's C-only extraction
.subckt fingers REF OUT1 VSS
X0 OUT1 REF VSS VSS sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=2u pre_layout=0
X1 VSS REF OUT1 VSS sg13_hv_nmos ad=1p pd=2u as=3p ps=6u w=10u l=2u pre_layout=0
X2 REF REF VSS VSS sg13_hv_nmos ad=3.4p pd=20.68u as=0 ps=0 w=10u l=2u pre_layout=0
X3 VSS VSS VSS VSS sg13_hv_nmos ad=3.4p pd=20.68u as=0 ps=0 w=10u l=2u pre_layout=0
X4 OUT1 REF VSS VSS sg13_hv_nmos ad=2p pd=4u as=0 ps=0 w=10u l=2u pre_layout=0
X5 OUT1 REF VSS VSS sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=5u l=2u pre_layout=0
X6 REF REF VSS VSS sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u
+ w=10u l=2u pre_layout=0
Cw0 OUT1 REF 1.5e-15
Cw1 REF VSS 6e-15
.ends fingers
