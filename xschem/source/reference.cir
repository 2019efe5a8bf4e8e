* Zero-TC subthreshold reference after "Regulated Voltage Supply for Passive RFID Tag", section 6.
* MP1 to MP3 (gate PG) copy one current into A, B and VREF. A: M7 (one unit) and R2A; B: R1 to
* M6 (k = 8 units) and R2B; VREF: R3, tapped at 97.5 % (VRT) and 96 % (VFT) for power-good's
* lower threshold. MP3 feeds R3 through R3X2 and R3X1, whose taps VH2 (104.17 % of VREF) and VH1
* (103.33 %) are power-good's upper threshold; VREF is still R3 times the branch current.
* The amplifier MIA, MIB, MPF, MPG holds A and B equal. Its tail is MT (gate A) and MT2, a copy of
* the mirror current through MTP and MTD, so the amplifier stays biased while the mirrors conduct
* even with A low (the near-equilibrium with both diodes off, case V1 of the design review).
* Start-up: Z is a diode node (MZD) and MSP mirrors its current ten times onto PG. CZ pushes
* current into Z while VRAW rises. MZU, a copy of the branch current I1 + I2, also feeds Z, and
* MZ (a copy of M6, so of I1) and MZR (on A) take it away: in the state with both diodes off,
* where the mirrors carry current into R2A and R2B alone, MZU wins and the start-up keeps
* pulling PG down; once the core runs, or while the mirrors are flooded after the kick, MZ and
* MZR hold Z at VSS and the start-up is off.
* Kick disarmed by state: KOFF is the hold latch's HOLDB, high from REFOK until the latch is set
* again. MZK1 and MZK2 then hold Z at VSS while the core carries current, so a rise of VRAW cannot
* fire the kick; MZK2's gate is on A, so a core that has lost its current arms the kick and MZU
* again. MZK2 is wide so that Z stays near VSS on a fast rise while the core runs at low current.
* A kick that fires sets the hold latch: MKS pulls KOFF to VSS, so the flood that follows a dip
* cannot reach REFIN or G. Z also goes out to restart REFOK's delay.
* CPG keeps the mirrors' Vsg through a step of VRAW: PG's few tens of fF to nodes that do not
* follow VRAW would otherwise leave it behind by tens of mV. A larger CPG slowed the reference
* enough that REFOK came before VREF was within 2 %.
* PG and A bias the other blocks.
.subckt reference VRAW VREF VSS PG A VRT VFT VH1 VH2 KOFF Z
*.PININFO VRAW:B VREF:O VSS:B PG:O A:O VRT:O VFT:O VH1:O VH2:O KOFF:B Z:O
XMP1 A PG VRAW VRAW sg13_hv_pmos w=4u l=20u ng=4 m=1
XMP2 B PG VRAW VRAW sg13_hv_pmos w=4u l=20u ng=4 m=1
XMP3 VH2 PG VRAW VRAW sg13_hv_pmos w=4u l=20u ng=4 m=1
XM7 A A VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1
XM6 C C VSS VSS sg13_hv_nmos w=32u l=10u ng=8 m=1
XR1 B C VSS rppd w=0.5e-6 l=5361.56u m=1 b=0
XR2A A VSS VSS rppd w=0.5e-6 l=17803.2u m=1 b=0
XR2B B VSS VSS rppd w=0.5e-6 l=17803.2u m=1 b=0
XR3X2 VH2 VH1 VSS rppd w=0.5e-6 l=109.24u m=1 b=0
XR3X1 VH1 VREF VSS rppd w=0.5e-6 l=437.79u m=1 b=0
XR3A VREF VRT VSS rppd w=0.5e-6 l=328.27u m=1 b=0
XR3B VRT VFT VSS rppd w=0.5e-6 l=196.85u m=1 b=0
XR3C VFT VSS VSS rppd w=0.5e-6 l=12615.88u m=1 b=0
XMIA PG A T VSS sg13_hv_nmos w=20u l=4u ng=2 m=1
XMIB F B T VSS sg13_hv_nmos w=20u l=4u ng=2 m=1
XMPF F F VRAW VRAW sg13_hv_pmos w=2u l=20u ng=1 m=1
XMPG PG F VRAW VRAW sg13_hv_pmos w=2u l=20u ng=1 m=1
XMT T A VSS VSS sg13_hv_nmos w=0.4u l=10u ng=1 m=1
XMZD Z Z VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 m=1
XMSP PG Z VSS VSS sg13_hv_nmos w=3u l=4u ng=1 m=1
XMZR Z A VSS VSS sg13_hv_nmos w=1u l=2u ng=1 m=1
XMZU Z PG VRAW VRAW sg13_hv_pmos w=0.3u l=40u ng=1 m=1
XMZ Z C VSS VSS sg13_hv_nmos w=4u l=5u ng=1 m=1
XCZ VRAW Z cap_cmim w=14e-6 l=14e-6 m=1
XMZK1 Z KOFF ZK VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMZK2 ZK A VSS VSS sg13_hv_nmos w=100u l=0.5u ng=1 m=1
XMKS KOFF Z VSS VSS sg13_hv_nmos w=8u l=0.5u ng=1 m=1
XCPG VRAW PG cap_cmim w=20u l=20u m=1
XMTP NT PG VRAW VRAW sg13_hv_pmos w=0.3u l=40u ng=1 m=1
XMTD NT NT VSS VSS sg13_hv_nmos w=0.4u l=10u ng=1 m=1
XMT2 T NT VSS VSS sg13_hv_nmos w=0.4u l=10u ng=1 m=1
.ends
