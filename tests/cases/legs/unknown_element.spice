* An element kind the reader does not know, written for the leg check's tests
.subckt pair P N VSS
L1 P N 1n
.ends pair
