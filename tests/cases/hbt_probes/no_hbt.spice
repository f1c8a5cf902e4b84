** probe_cell with its HBTs replaced by resistors
.subckt probe_cell vhigh vlow bias
RC1 vhigh c1 5k
RE1 c1 GND 2k
RC3 vlow bias 5k
.ends
