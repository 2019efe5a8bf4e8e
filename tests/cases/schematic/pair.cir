* A test case for the schematic writer: a mirror with a resistor and a capacitor.
.subckt pair VDD OUT VSS
*.PININFO VDD:B OUT:O VSS:B
XM1 D D VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
XM2 OUT D VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
XR1 VDD D VSS rppd w=0.5e-6 l=10u m=1 b=0
XC1 OUT VSS cap_cmim w=5u l=5u m=1
.ends
