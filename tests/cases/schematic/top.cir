* A test case for the schematic writer: two instances of pair.
.subckt top VDD A B VSS
*.PININFO VDD:B A:O B:O VSS:B
x1 VDD A VSS pair
x2 VDD B VSS pair
.ends
