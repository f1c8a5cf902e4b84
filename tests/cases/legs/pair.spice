* Two single-net legs in Magic's style, written for the leg check's tests
* P: 2 + 3 ohm to its device, 1.7 fF; N: the same
.subckt pair P N VSS
X1 P__t0 VSS VSS fake_device
X2 N__t0 VSS VSS fake_device
Rw0 P P__n1 2
Rw1 P__n1 P__t0 3
Rw2 N N__n1 2
Rw3 N__n1 N__t0 3
Cw0 P VSS 1.0e-15
Cw1 P__n1 VSS 0.5e-15
Cw2 P N 0.2e-15
Cw3 N VSS 1.0e-15
Cw4 N__t0 VSS 0.5e-15
.ends pair
