* Power-good, VRAW headroom and reference-ready.
* Comparator: pmos pair MC1 (FB) and MC2 (PREF) on a tail copied from the reference, MC3 with
* the pull-up MC3P as a second stage (OKX high while FB is above PREF). PREF is VRT (97.5 % of
* VREF, VOUT 1.17 V) while the output is low and VFT (96 %, VOUT 1.152 V) while it is high,
* switched by MSWR and MSWF, which gives the hysteresis.
* Upper comparator: the pmos pair MU1 (PHREF) and MU2 (FB) on the tail MUT, MU3 with the pull-up
* MU3P (OKHX high while FB is below PHREF), two inverters to OKH. PHREF is VH2 (104.17 % of VREF,
* VOUT 1.25 V) while OKH is high and VH1 (103.33 %, VOUT 1.24 V) while it is low, switched by
* MSWH and MSWL. OKH enters PGOOD's NAND through MB7N and MB7P.
* Headroom: MH0 feeds MH1, whose source sits a pmos Vsg above VREF like the amplifier's tail.
* When VRAW nears that level MH0 leaves saturation and its copy in MHM (twice MH0's current)
* falls below the pull-up MHR (a quarter of it), so HL rises; MHX with MHS adds an eighth while
* HL is high (hysteresis).
* Reference-ready: DL charges CD from a copy of the reference current and is reset while HL is
* high; MDT with the pull-up MDTP ends the delay once DL passes an nmos threshold. Then the keeper
* MDK1 (on while DT is low) through MDK2 (off while HL is high, so it never fights MDR) takes DL
* to VRAW at once: left to MDC, DL reached VRAW some 450 us later at 3.3 V, and MDC's gate charge,
* as it left saturation, moved PG and VREF by 1 mV and VOUT by 2 to 4 mV at that late time.
* REFOK = delay over and headroom good, at VRAW level. CDT and CHL start DT and HL at VRAW, so REFOK
* stays low while VRAW rises. PGOOD = both comparators, REFOK and RUN (the soft start is over), driven
* from VOUT by MB4P and MB4N. BSTB (MS1N, MS2N, MS1P, MS2P) is low while REFOK is high and PGOOD
* is still low, and boosts the OTA's tail.
.subckt tag_pgood VRAW VOUT VSS PG FB VREF VRT VFT VH1 VH2 RUN PGOOD REFOK BSTB
*.PININFO VRAW:B VOUT:B VSS:B PG:I FB:I VREF:I VRT:I VFT:I VH1:I VH2:I RUN:I PGOOD:O REFOK:O BSTB:O
XMCT S2 PG VRAW VRAW sg13_hv_pmos w=0.3u l=20u ng=1 m=1
XMC1 CO FB S2 S2 sg13_hv_pmos w=10u l=4u ng=1 m=1
XMC2 N4 PREF S2 S2 sg13_hv_pmos w=10u l=4u ng=1 m=1
XMCN N4 N4 VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1
XMCO CO N4 VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1
XMC3 OKX CO VSS VSS sg13_hv_nmos w=1u l=2u ng=1 m=1
XMC3P OKX PG VRAW VRAW sg13_hv_pmos w=0.3u l=20u ng=1 m=1
XMI1N OKB OKX VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMI1P OKB OKX VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMI2N OK OKB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMI2P OK OKB VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMSWR VRT OKB PREF VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMSWF VFT OK PREF VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMUT S3 PG VRAW VRAW sg13_hv_pmos w=0.3u l=20u ng=1 m=1
XMU1 CU PHREF S3 S3 sg13_hv_pmos w=10u l=4u ng=1 m=1
XMU2 N5 FB S3 S3 sg13_hv_pmos w=10u l=4u ng=1 m=1
XMUN N5 N5 VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1
XMUO CU N5 VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1
XMU3 OKHX CU VSS VSS sg13_hv_nmos w=1u l=2u ng=1 m=1
XMU3P OKHX PG VRAW VRAW sg13_hv_pmos w=0.3u l=20u ng=1 m=1
XMI4N OKHB OKHX VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMI4P OKHB OKHX VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMI5N OKH OKHB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMI5P OKH OKHB VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMSWH VH2 OKH PHREF VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMSWL VH1 OKHB PHREF VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMH0 H PG VRAW VRAW sg13_hv_pmos w=0.3u l=20u ng=1 m=1
XMH1 HD VREF H H sg13_hv_pmos w=2u l=10u ng=1 m=1
XMHD HD HD VSS VSS sg13_hv_nmos w=2u l=10u ng=1 m=1
XMHM HL HD VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1
XMHR HL PG VRAW VRAW sg13_hv_pmos w=0.3u l=40u ng=1 m=1
XMHX HX PG VRAW VRAW sg13_hv_pmos w=0.3u l=80u ng=1 m=1
XMHS HL HOK HX VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMI3N HOK HL VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMI3P HOK HL VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMDC DL PG VRAW VRAW sg13_hv_pmos w=0.3u l=20u ng=1 m=1
XCD DL VSS cap_cmim w=30u l=30u m=1
XMDR DL HL VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMDK1 DK DT VRAW VRAW sg13_hv_pmos w=0.3u l=2u ng=1 m=1
XMDK2 DL HL DK VRAW sg13_hv_pmos w=0.3u l=2u ng=1 m=1
XCDT VRAW DT cap_cmim w=5u l=5u m=1
XCHL VRAW HL cap_cmim w=5u l=5u m=1
XMDT DT DL VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 m=1
XMDTP DT PG VRAW VRAW sg13_hv_pmos w=0.3u l=40u ng=1 m=1
XMA1N RB DT VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMA1P RB DT VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMA2N RN RB X1 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMA3N X1 HOK VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMA2P RN RB VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMA3P RN HOK VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMA4N REFOK RN VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMA4P REFOK RN VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMB2N PN OK X2 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMB3N X2 REFOK X4 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMB7N X4 OKH X8 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMB5N X8 RUN VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMB5P PN RUN VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMB2P PN OK VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMB3P PN REFOK VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMB7P PN OKH VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMB4N PGOOD PN VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMB4P PGOOD PN VOUT VOUT sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMS1N BSTB REFOK X3 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMS2N X3 PN VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMS1P BSTB REFOK VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMS2P BSTB PN VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
.ends
