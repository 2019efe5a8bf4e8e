* Tag regulator: VOUT = (1 + Rf0/Rf1) VREF = 1.2 V from VRAW, after "Regulated Voltage Supply for
* Passive RFID Tag", eq. (5). MPASS is the hv pmos pass device, with RPS (about 1 kohm of rppd) in
* its source; RF0A to RF0D (Rf0) and RF1A to RF1D (Rf1) are eight equal rppd units of 825 kohm
* (6.6 Mohm, 182 nA at 1.2 V; 6 Mohm up to commit 27c76a4, review case Q6). CFF across Rf0
* removes the lag of the tap FB; its area is a tenth under the earlier one, so Rf0 CFF is unchanged.
* The current buffer xbuf drives the pass gate G; the OTA xamp sets its DC level. C_D on VOUT is
* six units of an hv nmos gate capacitor (CDN1 to CDN6) under a cap_cmim (CDM1 to CDM6).
* Start-up: the latch MLN1, MLP1, MLN2, MLP2 powers up holding (HOLD follows VRAW through CHA,
* HOLDB stays at VSS through CHB), so MHOLD holds G at VRAW and MRH holds REFIN at VSS. REFOK
* releases the latch through MREL. A power-on ramp sets it again, and so does a dip of VRAW that
* takes the reference's current, because the reference then floods VREF on VRAW's return as it
* does at power-on. MLD, a copy of the core current, into MAD (gate A, the size of M7) is the
* loss detector: when M7's share of the core current collapses, LD rises and MKL pulls HOLDB low.
* A dip too deep or too short for it is caught by the kick, through MKS in the reference. LD and
* the kick's node Z also restart REFOK's delay in tag_pgood, so that HOLD follows and REFOK
* releases the latch only after the flood. A brownout to 1.3 V leaves the core running, and the
* regulator rides it in dropout.
* Soft start: once released, the follower MF1, MF2, MFN1, MFN2 (tail MFT, some 30 nA, through MFE
* while ENB is low) slews RX, and through RSS REFIN, up to VREF at some 60 mV/us into CSS, slow
* enough for VOUT to follow in the loop's linear range. Charging CSS from VREF itself pulled VREF
* down by a third and disturbed the reference for some 50 us. When RUN rises the follower is
* switched off and MRS ties RX to VREF, with CSS already charged. While the follower is off, MFK
* holds its source FS at VSS, where MF1 and MF2 (their wells on VRAW) are both off; left floating,
* FS followed VREF's flood down to a forward-biased well at -0.57 V.
* The trim's timer: TD charges from a copy of the reference current (MFC into CTD) once the latch
* is released; RUN, two inverters on (MTN1 strong against MTP1, so it switches near an nmos
* threshold at any VRAW), lets the trim integrate (through TRN from tag_pgood, which holds it while
* VOUT is out of the window once PGOOD has been high) and starts PGOOD's own timer. Until then TR
* keeps its preset while REFIN rises.
.subckt tag_regulator VRAW VOUT PGOOD VREF REFOK VSS
*.PININFO VRAW:B VOUT:O PGOOD:O VREF:O REFOK:O VSS:B
xref VRAW VREF VSS PG A VRT VFT VH1 VH2 HOLDB Z reference
xamp VRAW VOUT G FB REFIN PG N1 N2 BSTB VSS tag_amp
xbuf VRAW VOUT G PG N1 N2 TRN TRNB HOLD HOLDB VSS tag_buffer
xpg VRAW VOUT VSS PG FB VREF VRT VFT VH1 VH2 RUN PGOOD REFOK BSTB TRN TRNB LD Z tag_pgood
XMPASS VOUT G SPASS VRAW sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XRPS VRAW SPASS VSS rppd w=2e-6 l=7.4u m=1 b=0
XCDN1 VSS VOUT VSS VSS sg13_hv_nmos w=450u l=10u ng=45 m=1
XCDN2 VSS VOUT VSS VSS sg13_hv_nmos w=450u l=10u ng=45 m=1
XCDN3 VSS VOUT VSS VSS sg13_hv_nmos w=450u l=10u ng=45 m=1
XCDN4 VSS VOUT VSS VSS sg13_hv_nmos w=450u l=10u ng=45 m=1
XCDN5 VSS VOUT VSS VSS sg13_hv_nmos w=450u l=10u ng=45 m=1
XCDN6 VSS VOUT VSS VSS sg13_hv_nmos w=450u l=10u ng=45 m=1
XCDM1 VOUT VSS cap_cmim w=70u l=70u m=1
XCDM2 VOUT VSS cap_cmim w=70u l=70u m=1
XCDM3 VOUT VSS cap_cmim w=70u l=70u m=1
XCDM4 VOUT VSS cap_cmim w=70u l=70u m=1
XCDM5 VOUT VSS cap_cmim w=70u l=70u m=1
XCDM6 VOUT VSS cap_cmim w=70u l=70u m=1
XCFF VOUT FB cap_cmim w=24.8u l=24.8u m=1
XRF0A VOUT F1 VSS rppd w=0.5e-6 l=1605.27u m=1 b=0
XRF0B F1 F2 VSS rppd w=0.5e-6 l=1605.27u m=1 b=0
XRF0C F2 F3 VSS rppd w=0.5e-6 l=1605.27u m=1 b=0
XRF0D F3 FB VSS rppd w=0.5e-6 l=1605.27u m=1 b=0
XRF1A FB F5 VSS rppd w=0.5e-6 l=1605.27u m=1 b=0
XRF1B F5 F6 VSS rppd w=0.5e-6 l=1605.27u m=1 b=0
XRF1C F6 F7 VSS rppd w=0.5e-6 l=1605.27u m=1 b=0
XRF1D F7 VSS VSS rppd w=0.5e-6 l=1605.27u m=1 b=0
XRSS RX REFIN VSS rppd w=0.5e-6 l=3892.04u m=1 b=0
XCSS REFIN VSS cap_cmim w=18u l=18u m=1
XCHA VRAW HOLD cap_cmim w=8u l=8u m=1
XCHB HOLDB VSS cap_cmim w=8u l=8u m=1
XMLN1 HOLDB HOLD VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMLP1 HOLDB HOLD VRAW VRAW sg13_hv_pmos w=0.3u l=2u ng=1 m=1
XMLN2 HOLD HOLDB VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 m=1
XMLP2 HOLD HOLDB VRAW VRAW sg13_hv_pmos w=0.3u l=4u ng=1 m=1
XMREL HOLD REFOK VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMLD LD PG VRAW VRAW sg13_hv_pmos w=0.3u l=20u ng=1 m=1
XMAD LD A VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1
XMKL HOLDB LD VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1
XMHOLD G HOLDB VRAW VRAW sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMRS VREF RUN RX VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMRH REFIN HOLD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMFT FT PG VRAW VRAW sg13_hv_pmos w=0.35u l=5u ng=1 m=1
XMFE FS ENB FT VRAW sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMF1 FD VREF FS VRAW sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMF2 RX RX FS VRAW sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMFK FS ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMFN1 FD FD VSS VSS sg13_hv_nmos w=1u l=5u ng=1 m=1
XMFN2 RX FD VSS VSS sg13_hv_nmos w=1u l=5u ng=1 m=1
XMEN1 ENB HOLDB X5 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMEN2 X5 TDB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMEP1 ENB HOLDB VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMEP2 ENB TDB VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMFC TD PG VRAW VRAW sg13_hv_pmos w=0.3u l=20u ng=1 m=1
XCTD TD VSS cap_cmim w=16u l=16u m=1
XMFR TD HOLD VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMTN1 TDB TD VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1
XMTP1 TDB TD VRAW VRAW sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XCTDB VRAW TDB cap_cmim w=5u l=5u m=1
XCRUN RUN VSS cap_cmim w=5u l=5u m=1
XMTN2 RUN TDB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMTP2 RUN TDB VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
.ends
