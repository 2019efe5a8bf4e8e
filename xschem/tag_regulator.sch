v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Only the reference is drawn so far. VOUT, PGOOD and REFOK join the ports with the amplifier,
pass device, divider, power-good and reference-ready parts.} -260 -240 0 0 0.3 0.3 {}
C {reference.sym} 0 0 0 0 {name=xref}
C {lab_pin.sym} 0 -60 0 1 {name=l1 lab=VRAW}
C {lab_pin.sym} 80 0 0 1 {name=l2 lab=VREF}
C {lab_pin.sym} 0 60 0 1 {name=l3 lab=VSS}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=VRAW}
C {opin.sym} -200 -130 0 0 {name=p2 lab=VREF}
C {iopin.sym} -200 -100 0 0 {name=p3 lab=VSS}
