* A strip that joins leg 1 to port A2, written for the leg check's tests
.subckt joined A1 B1 A2 B2 VSS
X1 A1 B1 VSS rsil w=1u l=1u
X2 B1 A2 VSS rsil w=1u l=1u
X3 A2 B2 VSS rsil w=1u l=1u
Cw0 A1 VSS 1f
.ends joined
