* Error amplifier. A symmetrical OTA from VRAW: pmos pair MI1 (FB) and MI2 (REFIN) on a tail
* MT copied from the reference (gate PG), nmos diodes MN1 and MN2, mirrored at 1:1 onto the
* pass gate G (MN2B pulls down, MPO pulls up through MP3). A pmos pair keeps the tail in
* saturation with the inputs at 0.6 V down to VRAW of about 1.35 V.
* Adaptive bias: MA, gate G, is a scaled copy of the pass device and feeds the tail, so the
* amplifier's current grows with the load current.
* Dynamic gate drive: DR collects a copy of the FB side (MN2C, MP5, MP5O) against 1.4 times the
* reference side (MN1C); it stays at VSS in regulation and rises when VOUT droops by more than
* about 25 mV, and MDN then sinks some three times the DR current from G. No static
* current flows in MDN.
* Over-voltage sink: OV collects a copy of the reference side (MP3O) against 1.4 times the FB
* side (MN2O); MOV sinks from VOUT once VOUT is some 25 mV high and is off in regulation.
.subckt tag_amp VRAW VOUT G FB REFIN PG VSS
*.PININFO VRAW:B VOUT:B G:O FB:I REFIN:I PG:I VSS:B
XMT S PG VRAW VRAW sg13_hv_pmos w=0.3u l=20u ng=1 m=1
XMA S G VRAW VRAW sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMI1 N2 FB S S sg13_hv_pmos w=20u l=4u ng=2 m=1
XMI2 N1 REFIN S S sg13_hv_pmos w=20u l=4u ng=2 m=1
XMN1 N1 N1 VSS VSS sg13_hv_nmos w=8u l=10u ng=1 m=1
XMN2 N2 N2 VSS VSS sg13_hv_nmos w=8u l=10u ng=1 m=1
XMN1B N3 N1 VSS VSS sg13_hv_nmos w=8u l=10u ng=1 m=1
XMN2B G N2 VSS VSS sg13_hv_nmos w=8u l=10u ng=1 m=1
XMP3 N3 N3 VRAW VRAW sg13_hv_pmos w=4u l=10u ng=1 m=1
XMPO G N3 VRAW VRAW sg13_hv_pmos w=4u l=10u ng=1 m=1
XMN2C N5 N2 VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1
XMP5 N5 N5 VRAW VRAW sg13_hv_pmos w=4u l=10u ng=1 m=1
XMP5O DR N5 VRAW VRAW sg13_hv_pmos w=4u l=10u ng=1 m=1
XMN1C DR N1 VSS VSS sg13_hv_nmos w=5.6u l=10u ng=1 m=1
XMDD DR DR VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XMDN G DR VSS VSS sg13_hv_nmos w=0.3u l=3u ng=1 m=1
XMP3O OV N3 VRAW VRAW sg13_hv_pmos w=2u l=10u ng=1 m=1
XMN2O OV N2 VSS VSS sg13_hv_nmos w=5.6u l=10u ng=1 m=1
XMOD OV OV VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XMOV VOUT OV VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends
