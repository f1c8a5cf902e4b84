* A resistor value that is not a number, written for the leg check's tests
.subckt pair P N VSS
X1 P VSS VSS fake_device
Rw0 P P__n1 two
.ends pair
