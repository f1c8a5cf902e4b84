** probe_cell cut short: the .ends of probe_cell is missing
.subckt probe_leaf coll base
XQ2 coll base emit GND npn13G2 Nx=1
RE2 emit GND 2k
.ends

.subckt probe_cell vhigh vlow bias
XQ1 c1 bias e1 GND npn13G2
+ Nx={nx}
RC1 vhigh c1 5k
