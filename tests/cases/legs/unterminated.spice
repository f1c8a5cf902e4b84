* A subcircuit without .ends, written for the leg check's tests
.subckt pair P N VSS
Cw0 P VSS 1f
