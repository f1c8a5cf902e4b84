** probe_cell: npn13G2 on two levels, for the HBT probe tests
** the leaf collector is a port, so it resolves to a bench net
.GLOBAL GND

.subckt probe_leaf coll base
XQ2 coll base emit GND npn13G2 Nx=1
RE2 emit GND 2k
.ends

.subckt probe_cell vhigh vlow bias
XQ1 c1 bias e1 GND npn13G2
+ Nx={nx}
RC1 vhigh c1 5k
RE1 e1 GND 2k
** emitter on ground
XQ3 c3 bias GND GND npn13G2 Nx = 1
RC3 vhigh c3 5k
XL vlow bias probe_leaf
.ends
