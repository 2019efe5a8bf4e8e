* Power-good, VRAW headroom and reference-ready.
* Comparator: pmos pair MC1 (FB) and MC2 (PREF) on a tail copied from the reference, MC3 with
* the pull-up MC3P as a second stage (OKX high while FB is above PREF). PREF is VRT (97.5 % of
* VREF, VOUT 1.17 V) while the output is low and VFT (96 %, VOUT 1.152 V) while it is high,
* switched by MSWR and MSWF, which gives the hysteresis. The pair (6/4 um) and MC3 (0.5/0.5 um) are
* sized for speed at the offset of the earlier 10/4 um pair: alone, with the tail and pull-up from a
* pmos diode at 6.7 nA, 5 mV of overdrive on FB flipped OK 9.1 us after a fall (13.9 us with the
* 10/4 um pair and a 1/2 um MC3), and 30 mismatch samples at tt gave 2.35 mV of offset (sigma, on
* FB) against 2.18 mV (decks outside CI, not kept in the project).
* Upper comparator: the pmos pair MU1 (PHREF) and MU2 (FB) on the tail MUT, MU3 with the pull-up
* MU3P (OKHX high while FB is below PHREF), two inverters to OKH. PHREF is VH2 (104.17 % of VREF,
* VOUT 1.25 V) while OKH is high and VH1 (103.33 %, VOUT 1.24 V) while it is low, switched by
* MSWH and MSWL. OKH enters W (MW3N, MW3P).
* Headroom: MH0 feeds MH1, whose source sits a pmos Vsg above VREF like the amplifier's tail.
* When VRAW nears that level MH0 leaves saturation and its copy in MHM (twice MH0's current)
* falls below the pull-up MHR (a quarter of it), so HL rises; MHX with MHS adds another quarter
* while HL is high (hysteresis; the eighth drawn up to commit 27c76a4 gave 85 to 91 mV, review
* case Q5).
* Reference-ready: DL charges CD from a copy of the reference current and is reset while HL is
* high; MDT with the pull-up MDTP ends the delay once DL passes an nmos threshold. Then the keeper
* MDK1 (on while DT is low) through MDK2 (off while HL is high, so it never fights MDR) takes DL
* to VRAW at once: left to MDC, DL reached VRAW some 450 us later at 3.3 V, and MDC's gate charge,
* as it left saturation, moved PG and VREF by 1 mV and VOUT by 2 to 4 mV at that late time.
* MDLL and MDLZ restart the delay whenever the hold latch is set again after a dip (LD or the
* reference's kick Z high), so REFOK cannot release the latch while VREF is still flooded.
* REFOK = delay over, headroom good and DL high, at VRAW level. CDT and CHL start DT and HL at
* VRAW, and DL starts at VSS on CD, which needs no current: MA5N in RN's stack and MA5P across it
* keep REFOK low while DL is low. With 100 fF from every node to VSS (the benches' last retry), CDT
* and CHL (37 fF by area) no longer carried DT and HL up with a 1 us ramp, REFOK pulsed high at
* 0.5 us and released the holds at fs_cold, -30 C, 3.3 V.
* PGOOD's timer: W (MW1N to MW4N, MW1P to MW4P) is low only while both comparators, REFOK and RUN
* are high, and MGR holds CGD at VSS whenever W is high. Once W falls, MGC (a copy of the reference
* current, some 27 nA) charges CGD (26 x 26 um). GD passes two thresholds: MGN1 (strong) against
* MGP1 (weak), as in the trim's timer, switch near an nmos threshold some 20 us after W falls
* (GDB falls), and MGN4 over the diode MGN5 against MGP4 near two thresholds, some 45 us after W
* falls (GDB2 falls, PGEN rises). So PGOOD rises only after VOUT has stayed inside the window for
* some 45 us: after the start-up, VOUT has come back from the trim's start by then (review case
* Q3); after a dip, a VOUT that passes through the window on its way up cannot pulse PGOOD at once
* (case Q2). Then the keeper MGK (on while GDB2 is low) takes GD to VRAW. MGC's gate charge, as it
* leaves saturation, lifts PG and kicks VREF down at that edge; the kick scales with MGC's gate
* area, so MGC is short (0.3/5 um): with 0.3/20 um VREF fell 3.1 mV 10 us after PGEN against
* 1.0 mV (tt, 3.3 V, no load, 50 pF, runs on a copy of the netlist outside CI). Without the keeper
* GD reached VRAW some 290 us after RUN at 3.3 V and moved VREF by 1.1 mV and VOUT by 5 mV at that
* late time (as MDC did to DL). MGR overpowers MGK when W rises. The inverters carry nothing once
* GD is at VRAW. CGDB and CGDB2 start GDB and GDB2 at VRAW, so PGEN stays low while VRAW rises.
* BSTB (MS1N, MS2N, MS1P, MS2P) is low while REFOK and GDB are high, and boosts the OTA's tail
* through the soft start, the trim's start and the timer's first 20 us. Its end kicks VREF down by
* some 1 % for some 30 us (the OTA's tail source and REFIN); PGOOD comes some 11 to 25 us later
* (design review, case R2-4). Switched off at once, the boost's end also let VOUT overshoot by 8 to
* 16 mV as PGOOD rose (case R3-1), so BSTB rises at the end through MS2P from MBT, a copy of the
* reference current (some 6.7 nA), into CBST (13 x 13 um): the tail fades over some 10 us
* (startup at ff_hot, 1.5 V, no load, 10 pF: VOUT's peak 1.146 V against 1.161 V, settling in
* 110.5 us against 149.8 us at the 0.1 us step; runs on a copy of the netlist outside CI). MS1P
* still ends the boost at once when REFOK falls. MBT carries nothing once BSTB is at VRAW. Ended at RUN, the boost left VOUT to
* overshoot by some 30 mV at no load as the trim started, and to come back on the divider's current
* alone (tt, 3.3 V, no load, 50 pF: 232 us to 2 % against 122 us with the boost held through the
* timer, runs on a copy of the netlist outside CI).
* PGOOD = PGEN and not W (MP1N, MP2N, MP1P, MP2P on WB), driven from VOUT by MB4P and MB4N, so it
* falls at once with W.
* Trim hold: SEEN latches high at PGEN's first rise (MSS against the weak MSI2P) and is cleared only
* while RUN is low, that is from power-on (MSR on RUNB). CSEEN (to VSS) and CSNB (to VRAW) anchor
* the latch: without them it flipped in ngspice with nothing driving it, at GDB's fall and in
* brownouts, depending on the time step (case R3-2). TRN = RUN and not (SEEN and W) switches
* the trim's copies in tag_buffer: once PGOOD has been high, the trim holds while VOUT is out of
* the window or REFOK is low, so it cannot wind up in dropout (review case Q1). Before the first
* PGOOD the trim runs whenever RUN is high, so an untrimmed VOUT outside the window cannot lock it
* out.
.subckt tag_pgood VRAW VOUT VSS PG FB VREF VRT VFT VH1 VH2 RUN PGOOD REFOK BSTB TRN TRNB LD Z
*.PININFO VRAW:B VOUT:B VSS:B PG:I FB:I VREF:I VRT:I VFT:I VH1:I VH2:I RUN:I PGOOD:O REFOK:O BSTB:O TRN:O TRNB:O LD:I Z:I
XMCT S2 PG VRAW VRAW sg13_hv_pmos w=0.3u l=20u ng=1 m=1
XMC1 CO FB S2 S2 sg13_hv_pmos w=6u l=4u ng=1 m=1
XMC2 N4 PREF S2 S2 sg13_hv_pmos w=6u l=4u ng=1 m=1
XMCN N4 N4 VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1
XMCO CO N4 VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1
XMC3 OKX CO VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMC3P OKX PG VRAW VRAW sg13_hv_pmos w=0.3u l=20u ng=1 m=1
XMI1N OKB OKX VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMI1P OKB OKX VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMI2N OK OKB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMI2P OK OKB VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMSWR VRT OKB PREF VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMSWF VFT OK PREF VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMUT S3 PG VRAW VRAW sg13_hv_pmos w=0.3u l=20u ng=1 m=1
XMU1 CU PHREF S3 S3 sg13_hv_pmos w=6u l=4u ng=1 m=1
XMU2 N5 FB S3 S3 sg13_hv_pmos w=6u l=4u ng=1 m=1
XMUN N5 N5 VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1
XMUO CU N5 VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1
XMU3 OKHX CU VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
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
XMHX HX PG VRAW VRAW sg13_hv_pmos w=0.3u l=40u ng=1 m=1
XMHS HL HOK HX VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMI3N HOK HL VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMI3P HOK HL VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMDC DL PG VRAW VRAW sg13_hv_pmos w=0.3u l=20u ng=1 m=1
XCD DL VSS cap_cmim w=30u l=30u m=1
XMDR DL HL VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMDLL DL LD VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1
XMDLZ DL Z VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1
XMDK1 DK DT VRAW VRAW sg13_hv_pmos w=0.3u l=2u ng=1 m=1
XMDK2 DL HL DK VRAW sg13_hv_pmos w=0.3u l=2u ng=1 m=1
XCDT VRAW DT cap_cmim w=5u l=5u m=1
XCHL VRAW HL cap_cmim w=5u l=5u m=1
XMDT DT DL VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 m=1
XMDTP DT PG VRAW VRAW sg13_hv_pmos w=0.3u l=40u ng=1 m=1
XMA1N RB DT VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMA1P RB DT VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMA2N RN RB X1 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMA3N X1 HOK X10 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMA5N X10 DL VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMA5P RN DL VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMA2P RN RB VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMA3P RN HOK VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMA4N REFOK RN VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMA4P REFOK RN VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMW1N W OK X2 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMW2N X2 REFOK X4 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMW3N X4 OKH X8 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMW4N X8 RUN VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMW1P W OK VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMW2P W REFOK VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMW3P W OKH VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMW4P W RUN VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMWIN WB W VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMWIP WB W VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMP1N PN WB X9 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMP2N X9 PGEN VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMP1P PN WB VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMP2P PN PGEN VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMB4N PGOOD PN VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMB4P PGOOD PN VOUT VOUT sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMS1N BSTB REFOK X3 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMS2N X3 GDB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMS1P BSTB REFOK VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMS2P BSTB GDB BT VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMBT BT PG VRAW VRAW sg13_hv_pmos w=0.3u l=20u ng=1 m=1
XCBST BSTB VSS cap_cmim w=13u l=13u m=1
XMGC GD PG VRAW VRAW sg13_hv_pmos w=0.3u l=5u ng=1 m=1
XCGD GD VSS cap_cmim w=26u l=26u m=1
XMGR GD W VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMGK GD GDB2 VRAW VRAW sg13_hv_pmos w=0.3u l=2u ng=1 m=1
XMGN1 GDB GD VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1
XMGP1 GDB GD VRAW VRAW sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XCGDB VRAW GDB cap_cmim w=5u l=5u m=1
XMGN4 GDB2 GD GS2 VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1
XMGN5 GS2 GS2 VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1
XMGP4 GDB2 GD VRAW VRAW sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XCGDB2 VRAW GDB2 cap_cmim w=5u l=5u m=1
XMGN2 PGEN GDB2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMGP2 PGEN GDB2 VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMRIN RUNB RUN VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMRIP RUNB RUN VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XCSEEN SEEN VSS cap_cmim w=5u l=5u m=1
XCSNB VRAW SNB cap_cmim w=5u l=5u m=1
XMSS SNB PGEN VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMSR SEEN RUNB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMSI1N SEEN SNB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMSI1P SEEN SNB VRAW VRAW sg13_hv_pmos w=0.3u l=2u ng=1 m=1
XMSI2N SNB SEEN VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMSI2P SNB SEEN VRAW VRAW sg13_hv_pmos w=0.3u l=2u ng=1 m=1
XMXN1 XH SEEN X11 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMXN2 X11 W VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMXP1 XH SEEN VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMXP2 XH W VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMQN1 TRNB RUN X12 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMQN2 X12 XH VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMQP1 TRNB RUN VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMQP2 TRNB XH VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
XMQN3 TRN TRNB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMQP3 TRN TRNB VRAW VRAW sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
.ends
