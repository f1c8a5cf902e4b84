* Two resistor legs of two strips each, written for the leg check's tests
* leg 1: A1, m1, B1 with 1 + 2 + 1 ohm of wiring; leg 2: 1 + 2.1 + 1 ohm
.subckt chain A1 B1 A2 B2 VSS
X1 A1__t0 m1 VSS rsil w=1u l=1u
X2 m1__t1 B1__t0 VSS rsil w=1u l=1u
X3 A2__t0 m2 VSS rsil w=1u l=1u
X4 m2__t1
+ B2__t0 VSS rsil w=1u l=1u
XD VSS VSS VSS rsil w=1u l=1u
Rw0 A1 A1__t0 1
Rw1 m1 m1__t1 2
Rw2 B1 B1__t0 1
Rw3 A2 A2__t0 1
Rw4 m2 m2__t1 2.1
Rw5 B2 B2__t0 1
Cw0 A1 VSS 1f
Cw1 m1 VSS 2f
Cw2 B1__t0 VSS 1f
Cw3 A2 VSS 1f
Cw4 m2__t1 VSS 2f
Cw5 B2 A1 0.5f
.ends chain
