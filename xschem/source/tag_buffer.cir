* Class-AB current buffer that drives the pass gate G in place of a Miller capacitor (cascode
* compensation). CCN and CCP (0.5 pF each) couple VOUT into the sources SN and SP of two
* common-gate devices, MCN (hv nmos) and MCP (hv pmos), whose drains both drive G. A droop of
* VOUT pulls SN down and MCN's current rises exponentially, so G falls; an overshoot pushes SP up
* and MCP pulls G up the same way. One bias current of some 300 nA flows through the stack:
* VRAW, MPS, MCP, G, MCN, then MNS and the trim MTL on MTR, VSS.
* Both sides come from one mirror: MPB, a copy of the reference's current on PG, feeds the nmos
* line VBN (MCNR on MND); MNS carries 26 units of MND. MNBA to MNBD, four units of MND two by two
* in series, feed the pmos line VBP (MCPR on MPDA to MPDD, four units of MPS's unit two by two);
* MPS carries 30 units. MPB's and MND's own errors enter both sides alike. MCNR and MCPR run at
* the current density of MCN and MCP, MND and MPD at a higher one, which sets SN and SP some
* 0.15 V from their rails and keeps MNS and MPS in saturation.
* Trim: the mirror's sides differ by some 17 nA (sigma) between mismatch samples with unit
* devices this small (design review, case Y3), which the OTA alone would turn into some 60 mV at
* VOUT. MNS gives the nmos side 26 parts of 30, and MTR under its limiter MTL (at most some
* 100 nA) the rest, some 40 nA. MTR's gate TR is a diode MTD with CTR, fed by MPT (a twentieth
* of the pmos line's unit, some 0.6 nA) and by copies of three eighths of the OTA's two halves:
* MQ2 through MPX and MPY pushes in the N2 half, MQ1 draws out the N1 half. Whatever current the
* OTA must give G at DC unbalances its halves, TR moves, and MTR takes that current over, some
* 25 times the OTA's share; above some 10 kHz CTR holds TR and the trim plays no part.
* MSQ1 and MSQ2 connect the copies' sources to their rails only while TRN is high (TRNB low): from
* RUN on, and once PGOOD has been high only while VOUT is in the window (tag_pgood, trim hold).
* Through the soft start the OTA is far from balance, so the trim must not integrate. Switches
* between the copies' drains and TR, as drawn before, joined nodes parked at VSS and VRAW to TR at
* the RUN edge. While HOLD is high, MPP (a copy of the reference current, some 150 nA) charges CTR
* into MRD, five times MTR, so TR starts from the nominal trim of some 40 nA, and MTD with MPT keep
* it there once MPP is switched out.
* Fast bias: the lines carry some 8 nA into 1 to 2 pF of mirror gates and would take 100 us or more
* to settle after power-up. While HOLD is high, eight times their current flows into eight times
* their diodes (MPBB into MCNB and MNDB for VBN; MNPB, MNPA and MNPC from VBP into MCPB, MPDE and
* MPDF, drawn as the lines' own devices eight times over), so each
* line slews eight times faster at its own working voltage, and nothing moves when they switch out.
* Each of these switches is a transmission gate (MPBS with MPBT, MNBS with MNBT, MPSS with MNSS,
* MPDS with MNDS): the lines sit some 0.7 V from VSS at VRAW = 1.5 V, where a pmos switch alone
* was off at fs_cold, VBP stayed 0.15 V high with MPS at 3 nA, and VOUT rose to VRAW at release.
* Supply steps: VBP follows VRAW through its gates while CCP holds SP to VOUT, so a step of VRAW
* turns MCP off (rise) or makes it dump into G (fall). CQ, the size of CCP, carries CQ dVRAW/dt
* into QI; on a fall MQF passes it out of SP, on a rise MQD takes it and MQM, MQP and MQS push
* some 0.6 times it into SP, so SP follows VRAW. QI rests between MQF and MQD with a few nA in
* each, and no capacitor couples VRAW into SP or SN, so the loop does not see the path. QI must
* move some 0.15 V before either side conducts fully, and that part of each edge still reaches G.
* MSC keeps SP within a threshold of VRAW: in dropout SP fell to near VSS, and on VRAW's return
* MCP stayed off until MPS had recharged CCP, so G stayed low and VOUT overshot.
.subckt tag_buffer VRAW VOUT G PG N1 N2 TRN TRNB HOLD HOLDB VSS
*.PININFO VRAW:B VOUT:B G:O PG:I N1:I N2:I TRN:I TRNB:I HOLD:I HOLDB:I VSS:B
XMPB VBN PG VRAW VRAW sg13_hv_pmos w=0.36u l=20u ng=1 m=1
XMCNR VBN VBN XN VSS sg13_hv_nmos w=0.5u l=0.75u ng=1 m=1
XMND XN VBN VSS VSS sg13_hv_nmos w=0.3u l=30u ng=1 m=1
XMNS SN VBN VSS VSS sg13_hv_nmos w=7.8u l=30u ng=26 m=1
XMCN G VBN SN VSS sg13_hv_nmos w=10u l=0.5u ng=2 m=1
XMNB2C VBP VBN XB VSS sg13_hv_nmos w=0.5u l=0.75u ng=1 m=1
XMNBA XB VBN XB1 VSS sg13_hv_nmos w=0.3u l=30u ng=1 m=1
XMNBB XB1 VBN VSS VSS sg13_hv_nmos w=0.3u l=30u ng=1 m=1
XMNBC XB VBN XB2 VSS sg13_hv_nmos w=0.3u l=30u ng=1 m=1
XMNBD XB2 VBN VSS VSS sg13_hv_nmos w=0.3u l=30u ng=1 m=1
XMPDA YP1 VBP VRAW VRAW sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMPDB YP VBP YP1 VRAW sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMPDC YP2 VBP VRAW VRAW sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMPDD YP VBP YP2 VRAW sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMCPR VBP VBP YP VRAW sg13_hv_pmos w=0.5u l=1u ng=1 m=1
XMPS SP VBP VRAW VRAW sg13_hv_pmos w=15u l=20u ng=30 m=1
XMCP G VBP SP VRAW sg13_hv_pmos w=15u l=1u ng=3 m=1
XMTL SN VBN TD VSS sg13_hv_nmos w=3u l=30u ng=10 m=1
XMTR TD TR VSS VSS sg13_hv_nmos w=16.5u l=5u ng=2 m=1
XMTD TR TR VSS VSS sg13_hv_nmos w=0.6u l=10u ng=1 m=1
XCTR TR VSS cap_cmim w=65u l=65u m=1
XMPT TR VBP VRAW VRAW sg13_hv_pmos w=0.3u l=240u ng=1 m=1
XMQ1 TR N1 TQ1 VSS sg13_hv_nmos w=3u l=10u ng=1 m=1
XMQ2 NX N2 VSS VSS sg13_hv_nmos w=3u l=10u ng=1 m=1
XMPX NX NX VRAW VRAW sg13_hv_pmos w=1.5u l=20u ng=1 m=1
XMPY TR NX TQ2 VRAW sg13_hv_pmos w=1.5u l=20u ng=1 m=1
XMSQ1 TQ1 TRN VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMSQ2 TQ2 TRNB VRAW VRAW sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMPP TPP PG VRAW VRAW sg13_hv_pmos w=0.7u l=2u ng=1 m=1
XMPPS TPP HOLD TR VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMRD TRD TR VSS VSS sg13_hv_nmos w=80u l=5u ng=10 m=1
XMRDS TR HOLD TRD VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMPBB NBB PG VRAW VRAW sg13_hv_pmos w=0.72u l=5u ng=2 m=1
XMPBS NBB HOLD VBN VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMNBS VBN HOLD NBD VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMPBT NBB HOLDB VBN VRAW sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMNBT VBN HOLDB NBD VRAW sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMCNB NBD VBN XNB VSS sg13_hv_nmos w=4u l=0.75u ng=8 m=1
XMNDB XNB VBN VSS VSS sg13_hv_nmos w=2.4u l=30u ng=8 m=1
XMNPB PBS VBN XPB VSS sg13_hv_nmos w=4u l=0.75u ng=8 m=1
XMNPA XPB VBN XPC VSS sg13_hv_nmos w=4.8u l=30u ng=16 m=1
XMNPC XPC VBN VSS VSS sg13_hv_nmos w=4.8u l=30u ng=16 m=1
XMPSS VBP HOLDB PBS VRAW sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMPDS VBP HOLDB PBD VRAW sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMNSS VBP HOLD PBS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMNDS VBP HOLD PBD VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMCPB PBD VBP YPB VRAW sg13_hv_pmos w=4u l=1u ng=8 m=1
XMPDE YPB VBP YPE VRAW sg13_hv_pmos w=8u l=20u ng=16 m=1
XMPDF YPE VBP VRAW VRAW sg13_hv_pmos w=8u l=20u ng=16 m=1
XCQ VRAW QI cap_cmim w=20u l=20u m=1
XMSC SP SP VRAW VRAW sg13_hv_pmos w=8u l=1u ng=1 m=1
XMQF SP VBN QI VSS sg13_hv_nmos w=20u l=0.5u ng=1 m=1
XMQD QI QI VSS VSS sg13_hv_nmos w=10u l=0.5u ng=1 m=1
XMQM PI QI VSS VSS sg13_hv_nmos w=6u l=0.5u ng=1 m=1
XMQP PI PI VRAW VRAW sg13_hv_pmos w=2u l=1u ng=1 m=1
XMQS SP PI VRAW VRAW sg13_hv_pmos w=2u l=1u ng=1 m=1
XCCN VOUT SN cap_cmim w=18.2u l=18.2u m=1
XCCP VOUT SP cap_cmim w=18.2u l=18.2u m=1
.ends
