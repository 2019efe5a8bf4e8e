* Tag regulator: VOUT = (1 + Rf0/Rf1) VREF = 1.2 V from VRAW, after "Regulated Voltage Supply for
* Passive RFID Tag", eq. (5). MPASS is the hv pmos pass device, with RPS (about 1 kohm of rppd) in
* its source; RF0A to RF0D (Rf0) and RF1A to RF1D (Rf1) are eight equal rppd units of 750 kohm;
* CFF across Rf0 removes the lag of the tap FB. The current buffer xbuf drives the pass gate G;
* the OTA xamp sets its DC level. C_D on VOUT is six units of an hv nmos gate capacitor (CDN1
* to CDN6) under a cap_cmim (CDM1 to CDM6). RSS and CSS soft-start the reference into
* the amplifier's input REFIN. MHOLD holds the pass gate at VRAW until the reference conducts:
* HB is pulled up by a copy of the reference current (MHU) against a smaller copy of M7 (MHD).
.subckt tag_regulator VRAW VOUT PGOOD VREF REFOK VSS
*.PININFO VRAW:B VOUT:O PGOOD:O VREF:O REFOK:O VSS:B
xref VRAW VREF VSS PG A VRT VFT reference
xamp VRAW VOUT G FB REFIN PG N1 N2 VSS tag_amp
xbuf VRAW VOUT G PG N1 N2 VSS tag_buffer
xpg VRAW VOUT VSS PG FB VREF VRT VFT PGOOD REFOK tag_pgood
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
XCFF VOUT FB cap_cmim w=26u l=26u m=1
XRF0A VOUT F1 VSS rppd w=0.5e-6 l=1459.34u m=1 b=0
XRF0B F1 F2 VSS rppd w=0.5e-6 l=1459.34u m=1 b=0
XRF0C F2 F3 VSS rppd w=0.5e-6 l=1459.34u m=1 b=0
XRF0D F3 FB VSS rppd w=0.5e-6 l=1459.34u m=1 b=0
XRF1A FB F5 VSS rppd w=0.5e-6 l=1459.34u m=1 b=0
XRF1B F5 F6 VSS rppd w=0.5e-6 l=1459.34u m=1 b=0
XRF1C F6 F7 VSS rppd w=0.5e-6 l=1459.34u m=1 b=0
XRF1D F7 VSS VSS rppd w=0.5e-6 l=1459.34u m=1 b=0
XRSS VREF REFIN VSS rppd w=0.5e-6 l=3892.04u m=1 b=0
XCSS REFIN VSS cap_cmim w=36.5u l=36.5u m=1
XMHU HB PG VRAW VRAW sg13_hv_pmos w=0.3u l=20u ng=1 m=1
XMHD HB A VSS VSS sg13_hv_nmos w=0.5u l=10u ng=1 m=1
XMHOLD G HB VRAW VRAW sg13_hv_pmos w=1u l=0.5u ng=1 m=1
.ends
