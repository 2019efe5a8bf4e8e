* Error amplifier. A symmetrical OTA from VRAW: pmos pair MI1 (FB) and MI2 (REFIN) on a tail
* MT copied from the reference (gate PG, some 40 nA), nmos diodes MN1 and MN2, mirrored at 1:1
* onto the pass gate G (MN2B pulls down, MPO pulls up through MP3). It sets the DC level of G;
* the current buffer (tag_buffer) carries every fast change. A pmos pair keeps the tail in
* saturation with the inputs at 0.6 V down to VRAW of about 1.35 V.
* The adaptive bias of the earlier drawing (a copy of the pass device on G feeding the tail) is
* gone: its gate was a quarter of G's capacitance (11 of 45 fF at tt, 1.5 V, 50 uA, by an AC
* run), which divides the current buffer's gain, and the OTA needs no more current at load,
* where the buffer carries the loop.
* Over-voltage sink: OV collects a quarter of the reference side (MP3O) against half the FB side
* (MN2O); once the reference side carries twice the FB side (VOUT some 50 mV high), the excess
* flows into the diode MOD and MOV sinks some 130 times it from VOUT. Off in regulation.
* Start-up boost: MTB adds some 110 nA to the tail while BSTB is low (REFOK high, PGOOD still low);
* MTBS switches its drain into S. With MTBS at MTB's source instead, the source's step at the
* REFOK edge coupled through MTB's gate and lifted PG by 4.3 mV at fs_cold, 3.3 V, and VREF fell
* 4 % for some 20 us, against 1 mV and 1 % with the drain switched. MTB is short (2 um) for a small
* gate: its drain's overlap still couples each step of SB into PG. The coupling
* capacitors of the current buffer push 2 Cc dVOUT/dt into G against the OTA, so VOUT could rise at
* only some 40 mV/us on the 40 nA tail alone.
.subckt tag_amp VRAW VOUT G FB REFIN PG N1 N2 BSTB VSS
*.PININFO VRAW:B VOUT:B G:O FB:I REFIN:I PG:I N1:O N2:O BSTB:I VSS:B
XMT S PG VRAW VRAW sg13_hv_pmos w=1.8u l=20u ng=1 m=1
XMTB SB PG VRAW VRAW sg13_hv_pmos w=0.52u l=2u ng=1 m=1
XMTBS S BSTB SB VRAW sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMI1 N2 FB S S sg13_hv_pmos w=20u l=4u ng=2 m=1
XMI2 N1 REFIN S S sg13_hv_pmos w=20u l=4u ng=2 m=1
XMN1 N1 N1 VSS VSS sg13_hv_nmos w=8u l=10u ng=1 m=1
XMN2 N2 N2 VSS VSS sg13_hv_nmos w=8u l=10u ng=1 m=1
XMN1B N3 N1 VSS VSS sg13_hv_nmos w=8u l=10u ng=1 m=1
XMN2B G N2 VSS VSS sg13_hv_nmos w=8u l=10u ng=1 m=1
XMP3 N3 N3 VRAW VRAW sg13_hv_pmos w=4u l=10u ng=1 m=1
XMPO G N3 VRAW VRAW sg13_hv_pmos w=4u l=10u ng=1 m=1
XMP3O OV N3 VRAW VRAW sg13_hv_pmos w=1u l=10u ng=1 m=1
XMN2O OV N2 VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1
XMOD OV OV VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XMOV VOUT OV VSS VSS sg13_hv_nmos w=4u l=1u ng=1 m=1
.ends
