Design review
=============

The tag supply of AKIS was planned before any block was drawn. In the review
of the plan, reviewers who had no part in it were given only the requirements
and the plan. They worked concrete cases through it at the worst corner,
recomputed its budgets and reported only faults that they could show with a
failing case. We fixed the plan after each finding, and no limit was eased.
Table 1 keeps each finding with its failing case, its severity, the fix or the
reason for none, and the test or run that covers it.

The primitive library is built, and the tag regulator on its schematic, with
every row measured there and its current buffer drawn; its layout is not built yet. The rows, faults and studies named below that do not exist yet are marked
(to be built). They stand in ``signoff/pending``
under their block until they are met. Tables 2 and 4 give each case's fix as the plan now
stands, which in places replaces the fix of an earlier table.

Review of the plan
------------------

.. list-table:: Table 1. Findings of the review of the plan
   :header-rows: 1
   :widths: 5 31 7 32 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - Load step of 0 to 50 uA in 1 us at tt, VRAW 1.5 V, 10 pF. The pass gate
       must move 184 mV (subthreshold) to 470 mV (kit sweep), but a linear
       Miller loop at sub-uA bias moves it about 50 mV in 1 us. The droop is
       100 to 210 mV against 30 mV. The divider tap (4.8 Mohm, 0.9 pF) adds
       50 deg of lag at 300 kHz.
     - high
     - A dynamic gate drive that draws no static current, and a feed-forward
       cap_cmim across Rf0. The step is shown at 10 and 50 pF in a schematic
       bench before layout (the AKIS architecture, section Tag regulator).
     - * tag_regulator row load_step, missed on the schematic: 406 to 474 mV
         in the run on the tree of commit 94970d0; at tt, 1.5 V, 10 pF the droop is 458 mV
         against the pass gate's swing of 471 mV from a sweep of the pass
         device (``tests/test_transient.py``)
       * Tag regulator sizing, section Load-step budget
   * - R2
     - Process alone at ss_cold and ff_hot, without mismatch. Vgs6 moves by
       +45 and -47 mV on a zero-TC bracket of 0.78 V, so VREF is 5.7 % high
       or 5.9 % low and VOUT is 1.268 or 1.129 V. With 2 um2 devices the
       mismatch sigma of VREF is near 3 %.
     - high
     - No untrimmed fix holds 1.14 to 1.26 V. The regulator is built
       untrimmed with M6 and M7 of at least 40 um2. If three recorded attempts
       confirm the analysis, the vout rows stay printed as unmet at those
       corners with their best figures. The remedy is a trimmed reference in a
       later release (the AKIS architecture, section Accuracy and trim).
     - * tag_regulator rows vout and vout_mismatch, measured on the
         schematic: attempt 2, the whole regulator, gives VOUT 1.1357 V at
         ff_hot and 1.2613 V at ss_cold in the run on the tree of commit 9c22ca5, and
         vout_mismatch is met at tt (1.1630 to 1.2455 V in 160 runs, sigma
         19.5 mV); Tag regulator sizing, section Process spread and mismatch
       * attempt 1, on the reference alone: the run of ``signoff run
         signoff/tag_regulator.toml`` on commit c50355f gives VREF 5.0 % high
         at ss_cold and 5.4 % low at ff_hot, both at -30 C of the ``tc``
         bench's sweep, and a mismatch sigma of
         1.63 % at tt with 4 of 40 samples outside 2.5 % (Tag regulator
         sizing, section Process spread and mismatch)
   * - R3
     - The plan set I1 = I2, which forces R2/R1 = Vgs/(nVT ln k) = 8.2. That
       gives a bracket of 2 Vgs (1.10 V), about 1,100 ppm/C, and VOUT of
       1.125 V at tt and -30 C. Zero TC needs R2/R1 of about 3.4. A recount
       with three branches gives 915 to 1,185 nA against the 1 uA row.
     - high
     - The reference is sized from the zero-TC condition, with I1 about 30 nA
       and I2 made once. The budget is 795 nA, and the sizing study must show
       at least 10 % margin. The resistors take about 50,000 um2.
     - * tag_regulator row iq, met on the schematic: 0.543 uA at tt against
         522 nA counted branch by branch from the drawn sizes (46 % under
         1 uA, ``python3 -m akis.budget``), in the run on the tree of commit 9c22ca5
       * stretch row reference_tc, met on the schematic at every corner (10
         to 29 ppm/C in the run on commit c50355f)
       * eq. (9) of Regulated Voltage Supply for Passive RFID Tag, section 6,
         as derived from eqs. (6) and (8), against the ngspice operating
         point at tt: 0.6000 against 0.59997 V (``tests/test_sizing.py``)
       * the budget recounted with the reference measured, 732 nA (Tag
         regulator sizing, section Current budget); the reference's resistors
         take 59,520 um2, more than the fix assumed, because I2 runs in both
         core branches
   * - R4
     - Start-up at tt, VRAW 1.5 V, no load, 50 pF. The Miller-slewed rise
       takes 39 us, the ringing 28 us and the VREF node 8 to 17 us, so at
       least 75 us against 50 us. With no sink an overshoot decays through the
       divider in about 240 us. The Miller capacitor lifts VOUT by
       3.0 V x Cc/(Cc + 10 pF), which passes 1.32 V once Cc exceeds 7.9 pF.
     - high
     - Dynamic gate drive, a soft-started VREF, an over-voltage sink on VOUT
       that is off in regulation, and Cc well under 7.9 pF.
     - * tag_regulator rows startup_settle and startup_peak, missed on the
         schematic in the run on the tree of commit 94970d0: at tt, 1.5 V, no load, 50 pF the
         settling takes 147 us; over all points 92 to 202 us and peaks of
         1.29 to 2.58 V
       * Tag regulator sizing, section Start-up budget
   * - R5
     - At no load the output pole is a fifth of its value at 1 uA. A loop
       with 45 deg at 1 uA has 21 to 30 deg at no load, where every start-up
       and load step begins.
     - high
     - Phase margin is also held at no load, and a row was added for it.
     - * tag_regulator row phase_margin_no_load, met on the schematic in
         the run on the tree of commit 9c22ca5: 60.7 to 64.5 deg at 50 pF (least at fs_cold,
         3.3 V) and 76.3 to 78.8 deg at 10 pF, against 75.9 deg or more with
         load (Tag regulator sizing, section Loop design)
   * - R6
     - PGOOD compares against the same VREF as VOUT, so at ff_hot its
       threshold falls to 1.07 to 1.10 V. At ss_cold the reference stack
       needs 1.44 to 1.52 V. When VRAW dips to 1.4 V, VREF and VOUT fall
       together and PGOOD stays high below 1.14 V.
     - high
     - PGOOD is gated by a reference-ready detector and a VRAW headroom
       detector, and blanked until VREF has settled. This does not catch an
       error of VREF itself, which is case S4.
     - * tag_regulator rows pgood_start and pgood_brownout, which replace
         pgood_in_band, missed on the schematic in the run on the tree of commit 94970d0:
         pgood_start down to 0.500 V (PGOOD glitches while VRAW rises, case
         W8), pgood_brownout at 9 of 10 points (0.765 to 1.162 V, the
         comparators too slow for the 1 us dip)
   * - R7
     - The four-diode limiter of Regulated Voltage Supply for Passive RFID
       Tag, section 4, trips 0.96 V apart between ss_cold and ff_hot. Sized to
       leak under 100 nA at 2.0 V at ff_hot, it needs 3.46 V to sink 100 uA
       at ss_cold. Sized the other way it leaks 32 uA. The clean design would
       fail its row, so the planted fault would prove nothing.
     - high
     - A shunt regulator replaces the chain. A comparator holds a tap of VRAW
       from a diode-connected hv pmos stack against the regulator's VREF and
       drives a wide hv nmos leak-off device, aimed at 3.0 V. A diode backstop
       acts until VREF is up. The regulator's rows now run to VRAW = 3.3 V.
       Case T2 replaced the diode backstop with one that senses the rate of
       rise.
     - * rectifier rows limiter_clamp, limiter_leak and limiter_peak, binding
         since case S3 (to be built)
       * tag_regulator row vout at VRAW 3.3 V, measured on the schematic
         (in band at tt, sf_hot and fs_cold; ss_cold and ff_hot miss by
         VREF's process spread, case R2)
       * fault limiter_leakoff_sized (to be built)
   * - R8
     - OTP read at tt, no load, 10 pF, with PGOOD just high. Nine legs of 4 to
       9 uA switched in nanoseconds pull VOUT down by 150 to 230 mV within
       100 ns. PGOOD then drops EN and the read restarts without end.
     - high
     - The read current is at most 20 uA and ramped over at least 1 us, or
       the bits are read one at a time, so that the load-step row applies. A
       chained bench runs the extracted regulator with the path.
     - * otp_read rows read_current, chain_rail and chain_errors (to be built)
       * otp_read row read_errors with 100 ohm intact fuses (to be built)
   * - R9
     - The trim is read from OTP with EN driven by PGOOD. The plan took it that
       PGOOD cannot rise while the untrimmed VOUT is 1.129 V at ff_hot, so the
       trimmed release would deadlock. If the read ran anyway, the OTP would
       work below its 1.14 V corner.
     - medium
     - The trimmed release takes a read-ready threshold below PGOOD, the OTP
       read on the untrimmed rail, the trim, and only then PGOOD (the AKIS
       architecture, section Accuracy and trim). The OTP rows now run at 1.1
       and 1.3 V. The premise that PGOOD cannot rise is wrong, and S4
       corrects it.
     - * otp_read rows read_errors and read_time at vdd 1.1 and 1.3 V
         (to be built)
   * - R10
     - At -21 dBm and 38 % PCE the rectifier gives 3.0 uW. The 1 Mohm load
       takes 2.25 uW at 1.5 V and the regulator 1.1 to 1.4 uW, so VRAW settles
       at 1.35 to 1.40 V. Benches loaded by 1 Mohm alone read high.
     - medium
     - The RF benches load VRAW with 1 Mohm, the extracted limiter and the
       extracted regulator. PCE, eq. (2) of Regulated Voltage Supply for
       Passive RFID Tag (section 1), is still taken into 1 Mohm alone. A
       full-load stretch row was added, and the datasheet gives input power
       against load current.
     - * rectifier rows rectifier_output, sensitivity_output and
         full_load_output (to be built)
   * - R11
     - CI on 2 cores. A 60 us transient of 764 rppd segments took 27 s, and
       920 MHz costs 2.7 ms per cycle, so the regulator's transients alone
       need some 27 CPU-minutes. The 60 minute limit was not shown to be
       broken, but the margin is small.
     - medium
     - Fewer, longer resistor units, RF benches from initial conditions with a
       small storage capacitor, and the four configurations run side by side.
       Each issue states the CI time it leaves. The initial condition is not
       used for limiter_peak (case S3).
     - * CI time of each configuration, measured after every change that
         moves it: primitives in the CI budget note, the other three
         configurations (to be built)

Second review of the plan
-------------------------

A second review of the plan found five more cases by reading the plan and the
specification. Nothing was simulated for them, and the figures below are hand
estimates. The severity is our own judgement. High means that the tag can fail
to start, to flag its rail or to read its ID in a field where it is meant to
work. Medium means a false pass or a failure confined to the edge of the
operating range.

Table 2 gives the fix of each case as the plan now stands, after the review of
the changed plan (Table 4), and the locked row that now covers it. None of the
blocks concerned exists yet, so every row is (to be built) and stands in
``signoff/pending`` under its block (``rectifier:*``, ``otp_read:*``,
``tag_regulator:*``) until it passes.

.. list-table:: Table 2. Cases of the second review of the plan
   :header-rows: 1
   :widths: 5 32 9 36 18

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - S1
     - The limiter shorts VRAW before VREF is up, so the tag may never start.
       VRAW and VREF start at 0 V at -10 dBm. The limiter compares VRAW/5
       with VREF, and while VREF is 0 any VRAW reads too high. The comparator
       turns the leak-off nmos on and VRAW sticks near 0.7 V, below the 1.3
       to 1.44 V that the reference needs.
     - high, because the tag stays dead at its normal input power
     - tag_regulator gives REFOK, which rises at VRAW level once VREF is
       within 2 % of its final value. The comparator's drive of the leak-off
       gate is held at VSS until REFOK. Before that only the rate-sensing
       backstop acts, and it drives the same single shunt device (cases T2
       and T3).
     - * rectifier row cold_start, from every node at 0 V at -10 dBm until
         PGOOD rises (to be built)
       * tag_regulator row refok_vref, missed on the schematic (98 to
         265 %) in the run on the tree of commit 94970d0
   * - S2
     - The OTP read can drain VRAW and restart without end in a weak field.
       The rectifier then just carries the 1 Mohm load and the regulator, so
       the read is paid from the capacitance on VRAW. A read of 42 to 200 pC
       from 100 pF takes VRAW from 1.5 V to about 1.1 V, PGOOD and EN drop,
       VRAW recovers and the read starts again.
     - medium, because it appears only near the sensitivity limit, but there
       the ID is never read
     - A storage capacitor, vraw_store, of 100 pF (hv MOS gate capacitance
       under cap_cmim, about 16,000 um2). The read charge is held to 10 pC,
       so one read takes VRAW from 1.6 V no lower than 1.5 V. The headroom
       detector falls near 1.35 V and rises near 1.47 V.
     - * otp_read rows weak_field_reads and weak_field_errors, VRAW fed by
         2.6 uA alone from every node at 0 V (to be built)
       * rectifier cell vraw_store (to be built)
   * - S3
     - limiter_peak started near the settled VRAW, so it could not see the
       start, where only the backstop limits VRAW. A four-diode backstop needs
       about 3.5 V for 100 uA at ss_cold, while +9 dBm brings about 1 mA, so
       VRAW passes 3.3 V at each entry into a strong field.
     - medium, because it was a false pass of a stretch row, though the
       overshoot stresses the 3.3 V devices
     - limiter_peak is binding and runs from every node at 0 V. The initial
       condition near the settled VRAW is kept only for the settled figures.
       The backstop senses the rate of rise (case T2), so VRAW rises at most
       about 60 mV/us until REFOK.
     - * rectifier row limiter_peak (to be built)
   * - S4
     - PGOOD is judged against VREF, so it cannot tell that VOUT is out of
       band through an error of VREF itself. At ss_cold VREF is 5.7 % high,
       VOUT settles at 1.268 V and PGOOD goes high. At ff_hot VOUT settles
       near 1.13 V and PGOOD rises too.
     - high, because PGOOD is asserted on a rail outside 1.14 to 1.26 V
     - The plan states that PGOOD is valid only as far as VREF is. Two rows
       check the highest VOUT while PGOOD is high, and they fail wherever the
       untrimmed vout rows fail. The trimmed release reads the OTP on REFOK
       and a read-ready threshold below PGOOD, applies the trim at DONE, and
       gates PGOOD with trim-done.
     - * tag_regulator rows pgood_start_high and pgood_brownout_high (to be
         built)
   * - S5
     - The OTP path had no output that tells the logic when the ID is valid.
       Logic that leaves reset on PGOOD samples the latches up to 10 us
       before they resolve, while the bit rows checked the bits after the
       read and passed.
     - high, because the logic can take a wrong ID
     - otp_read has a DONE output, low from power-up and while EN is low, and
       high once all eight latches have resolved. The logic leaves reset on
       DONE. Every bench samples the bits at DONE's rising edge, and read_time
       ends at DONE.
     - * otp_read rows read_errors, chain_errors and weak_field_errors at
         DONE (to be built)
       * otp_read rows done_disabled and read_time (to be built)

Review of the first primitives
------------------------------

Fifteen primitives at sizes drawn at random within the generators' accepted
ranges were run through the kit's DRC and signoff's LVS. All fifteen matched
in LVS, and seven failed DRC.

.. list-table:: Table 3. Case of the review of the first primitives
   :header-rows: 1
   :widths: 5 36 9 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - prim_mirror at w 9.4 l 7.085, prim_pair at w 3.395 l 5.815,
       prim_rarray at w 1.015 l 29.045, prim_guard at w 1.235 l 9.665 with 5
       fingers, and prim_carray at w 11.125 l 13.56, w 9.175 l 5.325 and
       w 16.765 l 22.655. The centre of a span that is an odd multiple of
       5 nm lands on 2.5 nm, so Metal1, Metal2 and the vias are off the grid
       and Via1 comes out 0.189 um wide. The cap_cmim array also drew
       TopVia1 and TopMetal1 under their minimum widths at these unit sizes.
     - medium
     - Every centre is taken on the 5 nm grid, half a step down for an odd
       span, and the drawing layer stops the build at any box off the grid,
       so every cut keeps its rule size. The cap_cmim top plate keeps
       TM1.a where the MIM is narrower, and a unit under MIM.f (1.3 um2) is
       refused.
     - * 24 size_* cells in the primitives configuration, the seven sizes
         above among them, through DRC, LVS, pex and the structure check
       * the grid and cut test of every size_* cell in pytest

Review of the changed plan
--------------------------

One reviewer who had no part in the changes read the requirements, the
changed plan, the locked tables and the first review. The reviewer worked the
new parts through by hand, and ran single-device ngspice sweeps and a search
of backstop sizes with the kit models. Each of the five faults was checked
against the plan's numbers and fixed.

.. list-table:: Table 4. Cases of the review of the changed plan
   :header-rows: 1
   :widths: 5 34 8 33 20

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - T1
     - Weak field at ss_cold. VRAW creeps to 1.6 V with a 100 us time
       constant, so PGOOD and the read start at the detector's rising
       threshold (at most 1.5 V). The source nets only 0.1 to 0.3 uA there,
       so a 10 pC read takes VRAW to 1.41 to 1.43 V. The reference needs
       1.44 V. A falling threshold above that leaves under 60 mV of
       hysteresis and the read restarts, and one below it runs the read on a
       starved reference that PGOOD cannot see.
     - high
     - No branch of the reference stacks a pmos diode on an nmos diode, and
       VREF holds within 1 % at VRAW = 1.35 V. The detector falls near 1.35 V
       and rises near 1.47 V, and 100 pF holds the dip of one read to about
       70 mV.
     - * tag_regulator row reference_low_rail, met on the schematic (at most
         0.021 %) in the run on the tree of commit 94970d0
       * otp_read rows weak_field_reads and weak_field_errors (to be built)
   * - T2
     - A diode-referenced backstop (pmos stack driving a wide nmos) was
       searched in ngspice over stack depth, sizes, pull-down and shunt
       width. None leaked under 100 nA at 2.0 V at ff_hot and held 1 mA under
       3.3 V at ss_cold. The best gave 87 nA and 3.37 V, and a 1 mA transient
       from 0 V passed 3.3 V at 7.5 us, before REFOK could rise.
     - high
     - The backstop senses the rate of rise. A cap_cmim from VRAW to the
       shunt gate over a pull-down (R C about 10 us) holds VRAW to some
       60 mV/us until REFOK, and leaves the shunt off on slow ramps and at
       rest.
     - * rectifier row limiter_peak, from 0 V (to be built)
       * rectifier row cold_start, the slowed ordinary start (to be built)
   * - T3
     - A separate backstop that meets its limit holds VRAW at 2.95 V at tt
       and 2.62 V at ff_hot by itself, even with the leak-off device shrunk
       to nothing, so the planted leak-off fault cannot fail limiter_clamp.
     - high
     - One wide hv nmos is the only shunt, driven by both the REFOK-enabled
       comparator and the backstop. The planted fault shrinks that device.
     - * fault limiter_leakoff_sized on limiter_clamp at tt (to be built)
   * - T4
     - At ff_hot the untrimmed VOUT is 1.129 V with PGOOD high, so
       pgood_start, pgood_brownout and the chain_rail row of otp_read fail
       too, not only the vout rows. The plan had claimed that the chained
       bench holds 1.14 V.
     - medium
     - The trim section names every row that carries VREF's own error, and
       each goes through the same analysis and record of three attempts. The
       sentence on the chained bench is corrected.
     - * tag_regulator rows vout, vout_mismatch, pgood_start,
         pgood_brownout, pgood_start_high and pgood_brownout_high, with the
         attempt record (to be built)
       * otp_read row chain_rail (to be built)
   * - T5
     - The plan's estimates for the four configurations add up to 95 to 150
       CPU-minutes, 48 to 75 minutes on 2 cores, over the 60 minutes before
       the layouts are checked. Weak-field runs of 200 us end before PGOOD
       rises at about 230 us, and the RF cost per cycle was measured without
       the loaded regulator.
     - medium
     - Each configuration has a CPU budget (tag_regulator 45, rectifier 30,
       otp_read 20 and primitives 5 minutes, under 100 in all). Weak-field
       runs last at least 300 us, and one loaded RF bench is timed before the
       drive lengths are set. A configuration over its budget gets cheaper
       benches of the same rows, never fewer points.
     - * CPU time of each configuration in the CI budget note: primitives
         measured, the other three (to be built)
       * otp_read rows weak_field_reads and weak_field_errors, 300 us or
         longer (to be built)

Review of the reference
-----------------------

The reference was drawn as a current-mode reference with an amplifier, in
place of the plan's self-biased mirrors alone, because a single mirror line
gives no zero-TC point (Tag regulator sizing, section Reference circuit). One
reviewer who had no part in it read the requirements and the change and ran
ngspice transients of the netlist that xschem wrote, at every corner, with
slow ramps, dips, steps of VRAW and the 40 mismatch samples. Table 5 keeps
the seven cases. None is fixed yet. The fixes belong to the next part of the
work, where the amplifier, soft start and start-up rows are drawn.

.. list-table:: Table 5. Cases of the review of the reference
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - V1
     - On VRAW ramps of 5 to 10 ms the start-up lets MS go when VRAW is only
       0.91 to 1.04 V, and nothing pulls Z low again. A 1 ms ramp to 1.35 V
       at ff_hot leaves VREF at 0.17 to 0.23 V for about 5.5 ms. The core stays where
       both diodes are off and A equals B through R2 alone. At ff_hot a 5 ms
       ramp to 3.0 V leaves VREF at 0.158 V 50 ms later. Four of 40 mismatch
       samples at tt stay at 0.10 to 0.27 V 2 ms after a 1 ms ramp.
     - high
     - Fixed. The amplifier's tail has a second leg copied from the mirror
       current, and the start-up pulls PG down while VRAW rises and while a
       copy of I1 is short against a copy of the branch current (Tag
       regulator sizing, section Start-up).
     - * stretch row reference_slow_start, missed at sf_hot (0.262 V) in
         the run on commit d430d9e, met at every corner (0.569 to 0.631 V)
         in the run on the tree of commit 9c22ca5
   * - V2
     - A 10 us VRAW dip to 0.7 V with 1 us edges leaves the reference off:
       0.011 V 1 ms after the return at ss_cold and 1.5 V. Dips to 0.3 to
       0.9 V at ss_cold, sf_hot and tt do the same. A dip to 0 V recovers.
     - high
     - Fixed by the fix of V1 for the locked dip: the sustained part of the
       start-up acts once VRAW returns. Dips to other depths were not rerun.
     - * stretch row reference_restart, missed at tt, ss_cold and sf_hot in
         the run on commit d430d9e, met at every corner (0.569 to 0.631 V)
         in the run on the tree of commit 9c22ca5
   * - V3
     - VREF runs toward VRAW at start-up (1.90 V at tt, 2.93 V at fs_cold
       after a 1 us ramp) and after fast VRAW rises in normal use (1.30 V at
       tt for a 1.5 to 3.0 V step in 1 us). After the brownout of
       2.0 to 1.3 to 2.0 V, VREF is 5.1 to 6.4 % high for 13 to 16 us. The tail
       of 1.8 nA cannot slew PG. A cap from PG to VRAW alone, or a tenfold
       tail alone, stops the reference starting.
     - high
     - Open, and worse with the start-up of V1, whose kick drives VREF close
       to VRAW (case W2). After V1, a cap from PG to VRAW and a tail of about
       20 nA, or a permanent filter on VREF.
     - * tag_regulator rows startup_peak, pgood_brownout and
         pgood_brownout_high (to be built)
   * - V4
     - VREF takes 73 to 108 us to settle within 2 % after a 1 us ramp, while
       VOUT must settle within 50 us.
     - high
     - Open, as V3.
     - * stretch row reference_settle, 79 to 111 us against 40 us in the run
         on commit c50355f
       * tag_regulator row startup_settle, missed on the schematic (92 to
         202 us) in the run on the tree of commit 94970d0
   * - V5
     - Process spread alone gives VOUT 1.138 V at ff_hot and 1.261 V at
       ss_cold, before the amplifier's offset and the divider's mismatch.
     - high
     - The design review's case R2: a trimmed reference in a later release.
       This is attempt 1 of three.
     - * stretch rows vref_cold, vref_room and vref_hot in the run on commit
         c50355f
       * attempt 2, the whole regulator: row vout missed at ss_cold and
         ff_hot on the schematic in the run on the tree of commit 9c22ca5
   * - V6
     - The mismatch sigma of VREF is 1.63 %, and 4 of 40 samples fall
       outside 2.5 %. With mismatch at the corners VREF spans 0.556 to
       0.594 V at ff_hot and 0.614 to 0.659 V at ss_cold.
     - medium
     - Larger core pair and mirrors once V1 is fixed, then the trim of R2.
     - * stretch row vref_mismatch in the run on commit c50355f
   * - V7
     - The start-up's sense branch MZ draws 0.27 nA at tt and 0.37 nA at
       ff_hot once started, not leakage alone, and the sizing note first
       gave 4 pA. The amplifier's tail is 1.8 nA, where the note said about
       3 nA.
     - low
     - The sizing note now gives the measured currents. Within the budget's
       5 nA.
     - * Tag regulator sizing, section Start-up. The start-up as now drawn
         has a sense branch MZU of 3.3 nA by its size (Tag regulator sizing,
         section Current budget); the tail's second leg adds 3.3 nA and its
         bias branch 3.3 nA.

Review of the regulator schematic
---------------------------------

The whole regulator was drawn on its schematic, on the reference, with the
parts that the architecture names. One reviewer who had no part in it was
given the architecture, the locked limits, the issue and the circuit (the
SPICE sources of the schematic, the netlist that xschem wrote and the benches)
and ran ngspice decks of it at the locked corners, with mismatch, start-ups,
VRAW ramps, brownouts and load steps. The design was changed once during the
review (the headroom detector's MHM doubled and MHX halved); the reviewer ran
the cases on both versions and says which. The reference's start-up changed
after the review (the sustained part, MZU, MZ and MZR); the cases below were
not rerun on that version. Table 6 keeps the ten cases. The transient rows
now have benches of their own, run in CI; each case names the row that keeps
it and its figure.

.. list-table:: Table 6. Cases of the review of the regulator schematic
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - W1
     - The headroom detector latched in its low-headroom state: its release
       current was 9.18 nA against a latched pull-up of 9.12 nA, so REFOK
       and PGOOD stayed low at ss_cold, 1.5 V, and in 20 of 39 mismatch
       samples at tt. It rose at 1.652 V at ss_cold, against at most 1.5 V.
     - high
     - Partly fixed during the review: MHM carries twice MH0's current and
       MHX an eighth, so the release current is 2.7 times the latched
       pull-up and no sample latched. The hysteresis is 72 to 87 mV,
       against some 120 mV. Open.
     - * tag_regulator rows pgood_start and pgood_brownout, run on the
         schematic in the run on the tree of commit 94970d0
   * - W2
     - The start-up kick drives VREF close to VRAW (3.09 V at tt, 3.3 V), and
       the soft start only filters it. Over 40 start-ups, VOUT settles in 90
       to 198 us and peaks above 1.32 V in 35, at most 2.67 V (fs_cold,
       3.3 V, 50 uA, 50 pF).
     - high
     - Open: limit the kick, end it on VREF or A, and start the soft start
       from 0 V.
     - * tag_regulator rows startup_settle and startup_peak, missed on the
         schematic in the run on the tree of commit 94970d0
       * stretch row reference_settle, 96 to 134 us in the run on the tree of commit 9c22ca5
   * - W3
     - The pass-gate hold does not hold during a fast ramp: at tt, 3.3 V in
       1 us, HB has no pull-down at power-up and VOUT reaches 1.85 V.
     - high
     - Open: HB low by default until the reference is up, or G held at VRAW
       by a capacitor during the ramp.
     - * tag_regulator row startup_peak, missed on the schematic in
         the run on the tree of commit 94970d0
   * - W4
     - The amplifier's 18 nA cannot move the pass gate with VRAW: moving G at
       75 mV/us against 1.54 pF needs 115 nA. A 20 us ramp of VRAW from
       1.5 to 3.0 V lifts VOUT to 2.50 V with PGOOD high, and a brownout to
       1.86 V. The first line bench (a 20 us ramp, read 280 us later) gave
       no figure at tt and 12.9 mV/V at sf_hot.
     - high
     - The line bench now reads VOUT 500 us after a 300 us ramp, which is
       the DC figure that the row asks for (at most 0.13 mV/V). The
       amplifier's large-signal drive is open: bias it nearer its budget
       with a class-AB output, and let G's capacitance follow VRAW.
     - * tag_regulator row line_regulation, met on the schematic in
         the run on the tree of commit 9c22ca5
       * tag_regulator rows pgood_brownout and pgood_brownout_high and
         stretch row psrr_1mhz (0.13 to 0.24 dB), missed on the schematic in
         the run on the tree of commit 94970d0
   * - W5
     - The dynamic gate drive is too weak and too late: 409 to 468 mV droop
       for 0 to 50 uA in 1 us (limit 30 mV) in 12 runs; MDN peaks at 141 nA
       about 2 us after the step starts, against some 0.7 uA needed within
       the edge.
     - high
     - Open. In this issue, stronger drives made the loop ring in a limit
       cycle, so they were drawn weak; the next issue sizes a capacitively
       coupled detector of its own against the load-step row.
     - * tag_regulator row load_step, missed on the schematic (406 to
         474 mV) in the run on the tree of commit 94970d0
   * - W6
     - PGOOD has no upper threshold: it is high with VOUT at 2.67 V
       (start-up) and 2.50 V (VRAW ramp).
     - high
     - An upper comparator (VOUT over 1.26 V) was tried and taken out
       again (cases X1 to X7): it answered too late for the start-up
       overshoot and made PGOOD pulse. Attempt 3 on the power-good rows
       draws it with hysteresis: FB against VH2 and VH1, taps above VREF
       (VOUT 1.25 and 1.24 V), in PGOOD's NAND. Its thresholds are taps of
       VREF, so it cannot see VOUT rising with a kicked VREF (case Z2).
       Open.
     - * tag_regulator rows pgood_start_high and pgood_brownout_high, missed
         on the schematic (up to 2.58 and 1.90 V) in the run on the tree of commit 94970d0;
         1.282 and 1.625 V with the upper comparator in `signoff run` on the
         tree of commit f5322b6
   * - W7
     - REFOK rises while VREF is still far off: at tt, 3.3 V at 15.3 us with
       VREF 211 % high; 39 of 40 start-ups over 2 %.
     - medium
     - Open, after W2: end the delay on VREF being settled.
     - * tag_regulator row refok_vref, missed on the schematic (98 to
         265 %) in the run on the tree of commit 94970d0
   * - W8
     - REFOK and PGOOD glitch high during the VRAW ramp: PGOOD high with VOUT
       at 0.42 to 0.73 V in 14 of 20 start-ups without load.
     - medium
     - Open. Capacitors from VRAW on power-good's delay and headroom nodes
       and a blanking delay after REFOK were tried: pgood_start then missed
       only at ff_hot (1.1332 V, case S4), but the change made the brownout
       worse at ss_cold (cases X1 to X7) and was taken out again.
     - * tag_regulator row pgood_start, missed on the schematic (down to
         0.500 V) in the run on the tree of commit 94970d0
   * - W9
     - VOUT's mismatch sigma is 19.1 mV at tt. At sf_hot, 1.5 V, 6 of 40
       samples are above 1.26 V, and at fs_cold, 3.3 V, 50 uA, 3 of 40 are
       below 1.14 V. The reference's amplifier and mirrors dominate.
     - medium
     - No locked row samples mismatch away from tt, where vout_mismatch is
       met. Larger reference amplifier and mirrors, or the trim, in a later
       change.
     - * tag_regulator row vout_mismatch, met on the schematic at tt (sigma
         19.5 mV) in the run on the tree of commit 9c22ca5
   * - W10
     - Some transients abort with a time step too small at node A, at
       fs_cold and in two mismatch seeds, with the default integration.
     - low
     - Fixed in the benches: the regulator's transients run with gear
       integration, which ran the point that aborted (ss_cold, 27 C, 3.3 V).
     - * every bench run of the configuration

Review of the power-good change
-------------------------------

A change to power-good was drawn after the transient benches existed: an upper
comparator that lowered PGOOD once VOUT passed 1.26 V (the divider's tap F5
against a new tap of R3), a blanking delay after REFOK, and capacitors from
VRAW that held REFOK and PGOOD low while VRAW rose. One reviewer who had no
part in it was given the architecture, the locked limits and the change (the
power-good source against its version at commit 8b1ec0f, and the transient
benches), and ran ngspice start-ups, brownouts and VRAW steps of both
versions at every corner. Table 7 keeps the seven cases. The change was taken
out again, so the rows in the last column are measured on the version before
it; the bench cases X5 were fixed.

.. list-table:: Table 7. Cases of the review of the power-good change
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - X1
     - The brownout row failed at ss_cold, no load, 10 pF, where it had
       passed: 1.104 V against 1.162 V before. The capacitor on the headroom
       flag HL slowed it, so REFOK fell 9 us later.
     - high
     - The change was taken out. Taking out that capacitor, with a reset of
       the blanking from the upper comparator added, did not restore the
       figure in a run outside CI (1.105 V).
     - * tag_regulator row pgood_brownout: 1.162 V at ss_cold, no load in
         the run on the tree of commit 94970d0
   * - X2
     - PGOOD rose much later: 148.5 us after a 1 us ramp at tt, 2.0 V, no
       load, against 55.5 us before, and 122 to 200 us at the other corners.
       The upper comparator waited for the start-up overshoot to decay, and
       the blanking added 45 to 100 us.
     - high
     - The change was taken out. The rectifier's cold_start row (at most
       100 us until PGOOD) has no bench yet.
     - * rectifier row cold_start (to be built)
   * - X3
     - PGOOD pulsed: high from 73.3 to 78.2 us with VOUT at 1.57 to 1.61 V at
       tt, 3.3 V, then low until 177 us; a second pulse on the brownout's
       return. The upper comparator had no hysteresis and was some 0.3 us
       slower than the path that raised PGOOD.
     - high
     - The change was taken out. An upper threshold needs hysteresis and a
       comparator faster than PGOOD's rising path.
     - * tag_regulator rows pgood_start_high and pgood_brownout_high, missed
         on the schematic in the run on the tree of commit 94970d0
   * - X4
     - The upper comparator did not hold VOUT under 1.26 V while PGOOD was
       high: 1.600 V at tt, 3.3 V, no load, 50 pF. Its threshold is 2.1
       VREF, and VREF was still 20 % high when the blanking ended.
     - medium
     - As X3; REFOK must first wait for VREF (case W7).
     - * tag_regulator row pgood_start_high
   * - X5
     - The benches could give figures for a PGOOD that misbehaves: the
       startup bench accepted any pulse as PGOOD rising and did not check
       PGOOD at the end, and the brownout bench ended 149 us after the dip,
       before a late PGOOD came back.
     - medium
     - Fixed: the startup bench needs PGOOD high over its final 20 us, and
       the brownout bench needs it high before the dip and over the last
       20 us of a run now 700 us long, or the run gives no figure.
     - * ``benches/regulator.py`` modes startup and brownout, in
         the run on the tree of commit 94970d0
   * - X6
     - REFOK fell on a VRAW step from 1.5 to 3.3 V in 1 us at every corner;
       before the change it held at ff_hot and fs_cold.
     - low
     - The change was taken out. The limiter keeps VRAW's slew near
       60 mV/us, so such a step may not occur in the tag.
     - * none; no bench steps VRAW that fast
   * - X7
     - 23 nA more static current: 0.566 uA against 0.543 uA at tt.
     - low
     - The change was taken out.
     - * tag_regulator row iq: 0.543 uA in the run on the tree of commit 94970d0

Review of the current-buffer plan
---------------------------------

The regulator's schematic missed every transient row, and the plan was
changed to a class-AB current buffer in place of the Miller capacitor, with
about 100 pF on VOUT inside the block. One reviewer who had no part in the
change read the requirements, the locked table and the changed plan, moved
the study cell to the plan's design point and ran it in ngspice at the five
corners, with an ideal reference, bias sources and holds. Table 8 keeps the
five cases of ``shared/design-review.md``, section "Review of the
current-buffer plan", with the fix as the plan now stands and the row or run
that covers it. The current buffer, the start-up sequence and the OTA's tail
boost are drawn; power-good's rate detector is not, and is marked (to be
built). "The run on commit 37be91f" below is ``signoff run
signoff/tag_regulator.toml`` in ``.ci/run`` on a clean clone of that commit;
"the start-up run" is the same command on the tree of commit 58564b3, the
start-up sequence's.

.. list-table:: Table 8. Cases of the review of the current-buffer plan
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - U1
     - At the plan's first design point (250 nA stack, 12 Mohm divider,
       cap_cmim from VRAW into the buffer's sources) load_step was 35.7 to
       39.1 mV, phase_margin_no_load 33.1 to 36.5 deg and phase_margin at
       50 uA, 3.3 V, 10 pF 42.7 to 44.6 deg.
     - high
     - The drawn buffer keeps a stack of some 300 nA and the 6 Mohm
       divider and has no coupling from VRAW. Its coupling capacitors are
       0.5 pF each and C_D is 158 pF: with 104 pF the margin at 50 uA was
       43.0 deg (sf_hot, 3.3 V, 10 pF). load_step still misses (attempt 3).
     - * tag_regulator rows load_step (26.6 to 42.8 mV, missed),
         phase_margin (at least 50.2 deg) and phase_margin_no_load (at
         least 78.9 deg) on the schematic, in the run on commit 37be91f
   * - U2
     - The plan's budget mixed figures of different runs; the measured
       parts summed to 1081 to 1231 nA, over the iq row, and a 400 nA
       reference would still settle in 44 to 65 us.
     - high
     - The budget is recounted by ``akis.budget`` from the drawn sizes with
       the buffer, its bias and its trim, and with the start-up sequence,
       whose parts draw no static current once released: 863 nA at tt. The
       reference keeps its 280 nA. The start-up holds the pass gate and
       REFIN until REFOK, boosts the OTA, and presets the trim and the
       buffer's bias, without more static current; the reference itself
       settles no faster (Tag regulator sizing, Attempt 3 on the start-up
       rows), and startup_settle stays missed with its three attempts.
     - * tag_regulator row iq: 0.945 uA at tt, 3.3 V, in the start-up run;
         ``tests/test_regulator.py`` holds it within 10 % of the count
       * startup_settle: 124 to 212 us in the start-up run, missed at every
         point (pending)
   * - U3
     - The coupling capacitors push 2 Cc dVOUT/dt into G against the OTA's
       40 nA, so VOUT rises at some 40 mV/us and settled only at 66 us with
       an ideal reference.
     - high
     - MTB adds some 115 nA to the OTA's 40 nA tail from REFOK until PGOOD
       (tag_amp). In the start-up run VOUT rises from release to within 2 %
       of its final value in some 24 to 26 us at ss_cold and fs_cold, 3.3 V,
       50 pF, after REFIN's ramp of some 20 us.
     - * tag_regulator rows startup_settle (124 to 212 us, missed) and
         startup_peak (at most 1.281 V, met) in the start-up run
   * - U4
     - A 0.7 V fall of VRAW in 1 us at 50 uA takes VOUT below 1.14 V before
       the 1.35 V headroom detector can act, and the return overshoots to
       1.37 V.
     - high
     - The holds latch released: only a power-on reset sets them (drawn).
       A VRAW rate detector for PGOOD was tried on a copy of the netlist
       and not drawn: with the current buffer VOUT passes 1.14 V 0.2 us
       into the fall, with VRAW still at 1.80 V (tt, 50 uA, 10 pF), because
       G rises with the buffer's pmos side (case Z3), and a detector without
       static current fired only with VRAW at 1.39 to 1.30 V. The pass
       gate held to VRAW on falls (Z3) and the kick disarmed (Z2) come
       first. Open.
     - * tag_regulator rows pgood_brownout (0.817 V) and pgood_brownout_high
         (1.903 V) in `.ci/run` on a clean clone of commit d500e89;
         the detector's runs in Tag regulator sizing, Open points
   * - U5
     - C_D and 10 pF add some 144 pC at 1.2 V before PGOOD, which a weak
       field must deliver.
     - medium
     - C_D is as small as the phase margin at 50 uA allows, which is 158 pF
       as drawn: 190 pC with 10 pF of load. The weak-field rows of the OTP
       read path are to be run for at least 450 us (to be built).
     - * otp_read rows weak_field_reads and weak_field_errors (to be built)

Review of the current buffer
----------------------------

The current buffer was drawn with three departures from the plan: a trim that
takes over the OTA's DC share of the difference between the buffer's two bias
currents, the OTA's adaptive bias taken out, and the benches' steady figures
read 1.5 ms after the VRAW ramp. One reviewer who had no part in it was given
the architecture, the locked limits and the changed sources and benches, and
ran ngspice decks and ``signoff sim`` at the corners and in 200 mismatch
samples of its own seeds. The reviewer ran the version with a kick capacitor
CTK from VRAW into the trim's node and a trim of 20 to 37 nA; the design was
changed after the review as the fourth column says. Table 9 keeps the twelve
cases. The reviewer's decks were not kept in the project.

.. list-table:: Table 9. Cases of the review of the current buffer
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - Y1
     - CTK coupled every VRAW step into the trim's node TR: after a step of
       VRAW from 2.3 to 3.0 V at 50 uA the trim rose from 1.4 to 891 nA and
       VOUT sat at 2.92 V for some 55 us with PGOOD high.
     - high
     - Fixed: CTK is taken out, and the trim runs through a limiter MTL of
       at most some 100 nA.
     - * the run on commit 37be91f; the VRAW step itself has no row
   * - Y2
     - The trim winds up while VRAW dips: 1.1335 V while PGOOD was high at
       tt, no load (pgood_brownout), and 1.903 V on the return at 50 uA
       (pgood_brownout_high).
     - high
     - Partly: the limiter bounds the wound-up trim. An anti-windup that
       holds TR while PGOOD is low is left to the power-good work, which
       owns the four power-good rows.
     - * tag_regulator rows pgood_brownout and pgood_brownout_high, missed
         on the schematic in the run on commit 37be91f (to be built)
   * - Y3
     - The trim added current to the nmos side only and its range was too
       small: in 200 samples at tt, 1.5 V, no load it sat at zero in 15, and
       7 were outside 1.14 to 1.26 V. The buffer's sides differ by some
       17 nA sigma, not the 8 nA of the source's comment.
     - high
     - Fixed: MNS gives 26 parts of 30, so the trim's nominal is some
       40 nA, up to the limiter's 100 nA; the pmos line's copy MNB2 and the
       pmos line's diode MPD are four units each. The reviewer's 200 samples
       were not run again; in 80 samples of seeds 41 to 120 at tt, 1.5 V,
       no load (runs outside CI) the trim ran 22 to 52 nA, never at its
       ends, and one VOUT was 1.263 V, with the trim at 39 nA, inside its
       range.
     - * tag_regulator row vout_mismatch: 1.1632 to 1.2427 V in 160 runs,
         met, in the run on commit 37be91f
   * - Y4
     - iq was 954 nA at tt, 3.3 V, over the 950 nA target, and 1467 nA in
       one sample where the trim was out of range.
     - medium
     - Fixed at tt: MPB feeds 5 % less and the over-voltage comparator
       takes half its current.
     - * tag_regulator row iq: 0.947 uA at tt, 3.3 V, in the run on commit
         37be91f
   * - Y5
     - load_step missed at every point, 41.8 to 67.0 mV.
     - high
     - Partly: MND, MNS, MPD and MPS run at a higher current density, so SN
       and SP sit further from their rails and the sink and source take less
       of the coupled charge. Still missed; attempt 3 in Tag regulator
       sizing, section Load-step budget.
     - * tag_regulator row load_step: 26.6 to 42.8 mV in the run on commit
         37be91f
   * - Y6
     - With 100 fF more on G and 50 fF on SN and SP (an estimate), load_step
       was 93.9 mV at tt, 3.3 V, 10 pF.
     - medium
     - Open: the layout must keep G, SN and SP small, and load_step is to
       be run on the extracted netlist.
     - * tag_regulator row load_step after extraction (to be built)
   * - Y7
     - The phase margin was thin at 3.3 V, 50 uA, 10 pF: 47.4 deg at
       sf_hot.
     - medium
     - Fixed: C_D is six units (158 pF) in place of four.
     - * tag_regulator row phase_margin: at least 50.2 deg in the run on
         commit 37be91f
   * - Y8
     - The loop probe at the pass drain leaves the over-voltage sink's loop
       closed, and the bench's docstring said every path ended there.
     - medium
     - The docstring is corrected. The sink is off in regulation, so its
       small-signal loop gain is nil; the transients see it.
     - * ``benches/regulator.py``, mode loop
   * - Y9
     - At tt, 2.0 V, no load PGOOD rose twice during start-up, with the
       trim wound up to 568 nA while VOUT sat at VRAW.
     - medium
     - Open: the start-up sequence and the OTA's tail boost are the
       start-up work.
     - * tag_regulator rows startup_settle, startup_peak, pgood_start (to be
         built)
   * - Y10
     - The 1.5 ms benches are long enough (400 samples settled within
       0.03 mV), but no row shows the trim's settling after PGOOD.
     - low
     - Open: a figure of the startup bench, with the start-up work.
     - * tag_regulator row startup_settle (to be built)
   * - Y11
     - One of 400 samples aborted with a time step too small at the
       reference's node A (case W10).
     - low
     - The command benches run with a shunt of 1e13 ohm on every node; a
       dc run of a mismatch sample that aborted so without the shunt
       completed with it.
     - * every bench run of the configuration
   * - Y12
     - Without the adaptive bias, DC load regulation rests on the trim, and
       the OTA's header still described the removed device.
     - low
     - The header is corrected. Load regulation is part of the vout rows.
     - * tag_regulator row vout in the run on commit 37be91f

Review of the regulator with power-good's upper comparator
----------------------------------------------------------

After the current buffer, the start-up sequence and power-good's upper
comparator were drawn, one reviewer who had no part in them was given the
architecture's section on the tag regulator, the locked limits and the
regulator's sources and benches (commit 10b53e7), and ran copies of the
brownout and startup benches' decks at the worst corners: slow dips of VRAW
(2.0 to 1.3 to 2.0 V at 1 V/ms and at 10 V/ms, 50 us at 1.3 V), 1 ms first
ramps, and the current of each sub-block at tt. Mismatch samples, slow dips at
3.3 V and load steps inside a dip were not run. Table 10 keeps the six cases;
the fourth column says what was done for each in commits a574b54 and 69a5c4c.
The reviewer's decks were not kept in the project.

.. list-table:: Table 10. Cases of the review of the regulator with power-good's upper comparator
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - Q1
     - The trim keeps integrating while the OTA is saturated in dropout. In
       the slow dip at tt, 50 uA, 10 pF, TR rose from 0.477 to 0.610 V with
       G near 0.08 V, and when VRAW came back VOUT overshot its final value
       by 74 to 80 mV at every corner run: 1.3196 V at tt with 70 us ramps,
       1.342 V at ss_cold, 1.3145 V at sf_hot (final value 1.235 V).
     - high
     - Trim hold: once PGOOD has been high, the trim's copies are switched
       out while W is high (VOUT out of the window or REFOK low), so the
       trim holds in a dip. A hold on the lower comparator alone would lock
       an untrimmed VOUT out of the window before the first PGOOD. In the
       slow dip at tt, 50 uA, 10 pF VOUT now peaks at 1.205 V with PGOOD
       high (1.276 V before). The OTA's pull of G in dropout is not limited
       (supply-step change).
     - * the review's slow-dip decks rerun on the netlist of commit 69a5c4c
         (Tag regulator sizing, Attempt 3, second part)
       * tag_regulator rows line_step_peak and brownout_peak (no bench yet)
   * - Q2
     - PGOOD pulses, and is high with VOUT over 1.26 V, as VRAW comes back
       slowly from a dip: at tt, 50 uA it rose three times (853.6, 932.8 and
       944.7 us) with VOUT up to 1.2764 V, and at sf_hot it was high for
       65 us in all with VOUT over 1.26 V (up to 1.3142 V). The upper
       comparator answers 14.2 us (tt) and 19.5 us (sf_hot) after FB passes
       VH2, and Q1 supplies the overshoot.
     - high
     - PGOOD's timer: PGOOD rises only after VOUT has stayed in the window
       for some 45 us, and falls at once; the trim hold (Q1); faster
       comparators (6/4 um pairs, 0.5/0.5 um second stages). In the slow
       dip PGOOD rose once on the return, with VOUT at most 1.205 V (tt) and
       1.237 V (sf_hot). With 1 us ramps the row still misses (cases Z2, Z3).
     - * tag_regulator row pgood_brownout_high (1.576 V, 7 of 10 points) in
         `signoff run` on the tree of commit 69a5c4c
       * the slow dip's decks, outside CI
   * - Q3
     - pgood_start_high fails at sf_hot, where the vout row passes: at
       3.3 V, no load, 50 pF PGOOD rises at about 130.5 us, TR steps from
       0.460 to 0.477 V and VREF dips 1.1 % as BSTB ends the OTA's boost,
       and VOUT then climbs from 1.237 to 1.2763 V with PGOOD high (over
       1.26 V from 137.8 to 175.6 us).
     - medium
     - PGOOD's timer raises PGOOD some 45 us after VOUT enters the window.
       The boost was not ended at RUN: the no-load start-up then overshot
       as the trim started (tt, 3.3 V, 50 pF: 232 us to 2 % against 122 us).
       It ends at the timer's first threshold, some 25 us before PGOOD.
       pgood_start_high now misses only at ss_cold (VREF's spread, R2).
     - * tag_regulator row pgood_start_high (1.266 V at ss_cold, at most
         1.249 V at sf_hot) in `signoff run` on the tree of commit 69a5c4c
   * - Q4
     - The lower comparator is slow, and VFT is only 13 mV above 1.14 V at
       tt (1.1528 V): in the slow dip FB crossed VFT at 741.0 us but OK fell
       at 755.2 us, so PGOOD was high down to VOUT = 1.1358 V (1.1214 V with
       70 us ramps); in the 1 us brownout the delay was 1.07 us.
     - medium
     - Partly fixed. The pairs are 6/4 um and the second stages 0.5/0.5 um:
       alone, at 5 mV of overdrive, OK flips 9.1 us after FB falls (13.9 us
       before) with 2.35 mV of offset (2.18 mV before, 30 samples). In the
       slow dip at tt VOUT still reached 1.133 V before PGOOD fell (FB past
       VFT at 741.2 us, OK at 757.9 us). VRT and VFT were not raised (a load
       step must not drop PGOOD) and the tails not doubled (iq); the rate
       detector is not drawn.
     - * tag_regulator row pgood_brownout (0.842 V) in `signoff run` on the tree of commit 69a5c4c
       * the slow dip's decks, outside CI
   * - Q5
     - The headroom detector's hysteresis is 85 to 91 mV, against some
       120 mV, and it rises (headroom good) at 1.218 V at sf_hot, 1.260 V at
       tt and 1.418 V at ss_cold, against about 1.47 V, so REFOK rises at
       VRAW = 1.299 V (sf_hot, slow rise from 1.0 V), below the 1.35 V where
       the reference is held to 1 %.
     - low
     - Hysteresis raised: MHX is 0.3/40 um (a quarter of MHM's current). In
       a 2 mV/us triangle HL now falls back at 1.196 to 1.464 V (under 1.5 V)
       with 154 to 176 mV of hysteresis (128 to 166 mV before). The falling
       threshold (1.03 to 1.30 V) is unchanged: it is VREF plus a pmos Vsg,
       whose spread exceeds the window.
     - * the dc bench's decks in a slow VRAW triangle at five corners, on the
         netlist of commit a574b54, outside CI
   * - Q6
     - At tt, no load, the block draws 953.8 nA at 3.3 V and 948.1 nA at
       1.5 V, over the architecture's 950 nA (the 1 uA row is met). The
       reference draws 285 nA (280 in the budget), the amplifier 84 nA (80)
       and the buffer 345 nA (320); power-good draws 36.7 nA of its 50 nA.
     - low
     - The divider is 6.6 Mohm (182 nA, from 200 nA) with CFF a tenth
       smaller. iq is 0.935 uA at 3.3 V and 0.930 uA at 1.5 V. The load step
       paid 0.2 to 0.5 mV (case R2-6); the buffer's bias was left alone.
     - * tag_regulator row iq (0.935 uA) in `signoff run` on the tree of commit 69a5c4c

Review of power-good's timer
----------------------------

The fixes of Table 10 changed the architecture's power-good: PGOOD rises only
after a timer that restarts whenever VOUT leaves the window. One reviewer who
had no part in them was given the architecture's section on the tag regulator,
the locked limits and the change (commit a574b54 with the boost ended at
PGOOD, as a frozen copy), and ran the tree's own benches and decks of its own
at the five corners: the startup and brownout benches at every point, a slow
VRAW ramp (2.0 to 1.0 to 2.0 V at 1 mV/us), the 100 fF retry setting, the dc
bench's current at tt and the load step at 1.5 V. Mismatch samples, the
linestep bench (not built), the weak-field and cold_start benches, brownouts
with 50 pF, and pulses of W shorter than 0.45 us were not run. The design was
then changed as the fourth column says (commit 69a5c4c). Table 11 keeps the
seven cases; the reviewer's decks were not kept in the project.

.. list-table:: Table 11. Cases of the review of power-good's timer
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R2-1
     - After a brownout or a dropout VOUT drifts back through the window at
       some 1 mV/us, so the 45 us timer runs out before VOUT has settled:
       PGOOD rose, fell 4 to 42 us later and rose again. At tt, no load,
       10 pF it was high with VOUT at 1.131 V; in the slow ramp at ff_hot
       it was high while VOUT fell from 1.127 to 1.085 V. The earlier design
       pulsed the same way.
     - high
     - The trim hold: once PGOOD has been high the trim's copies are
       switched out while W is high, so the trim no longer winds up in the
       dip and VOUT does not drift back. In the slow dip PGOOD rose once on
       the return (tt and sf_hot, 50 uA). In the brownout bench at tt, no
       load, PGOOD is high with VOUT at least 1.146 V (a run of the bench
       outside CI). The fall's own miss at 50 uA is R2-2.
     - * tag_regulator rows pgood_brownout (7 of 10 points) and
         pgood_brownout_high in `signoff run` on the tree of commit 69a5c4c
   * - R2-2
     - At 50 uA PGOOD stays high while VOUT falls to 0.838 to 0.947 V in the
       brownout bench, at all five corners (0.813 to 0.931 V before). The
       lower comparator now answers 0.85 us after VOUT drops 4 %, but VOUT is
       under 1.14 V 0.01 to 0.56 us into the fall. There before the change.
     - high
     - Not fixed: the pass gate held to VRAW on a fall (case Z3) and the
       rate detector armed near dropout (Z5) belong to the supply-step
       change.
     - * tag_regulator row pgood_brownout (0.842 V at ff_hot, 50 uA)
   * - R2-3
     - At no load PGOOD stays high as VOUT overshoots on VRAW's return:
       1.458 V at ff_hot, 1.464 V at fs_cold, 1.576 V at sf_hot, 1.523 V at
       tt. There before the change; at 50 uA the timer fixed the re-rise
       (1.176 to 1.269 V, against 1.535 to 1.625 V).
     - high
     - Not fixed: the reference's kick fires again on the return (case Z2),
       which belongs to the supply-step change.
     - * tag_regulator row pgood_brownout_high (1.576 V at sf_hot)
   * - R2-4
     - When PGOOD rose at start-up PG stepped up by 1.35 to 1.58 mV and VREF
       dipped by 1.15 to 1.49 % for tens of us, so VOUT sat 9 to 16 mV under
       its final value while PGOOD was high. The code's comments claimed
       0.5 % and 1 mV. The boost's end is the larger part; MGC's kick the
       rest.
     - medium
     - The timer has two thresholds: the boost ends at the first, 11 to
       25 us before PGOOD (fading since commit a08187c, case R3-1), and MGC
       is 0.3/5 um, so its kick is a third of what it was (3.1 mV of VREF
       10 us after PGEN with 0.3/20 um, 1.0 mV with 0.3/5 um; tt, 3.3 V, no
       load, 50 pF). The comments give the measured
       figures. At ff_hot, no load, VOUT still undershoots by some 10 mV
       after the boost's end while PGOOD is high (row pgood_start).
     - * tag_regulator row pgood_start (1.127 V, ff_hot only) in
         `signoff run` on the tree of commit 69a5c4c; 1.128 V in that of
         commit a08187c
   * - R2-5
     - PGOOD comes 19 to 47 us later than before (141 to 205 us on a ramp to
       2.0 V). The rectifier's cold_start row allows 100 us to PGOOD; it was
       out of reach already (REFOK at 79 to 133 us).
     - medium
     - Kept: PGOOD must not rise while VOUT still moves. The delay goes into
       the record of cold_start when its bench is built; a faster reference
       (startup_settle) is what would bring it back.
     - * none yet; cold_start has no bench (rectifier, not built)
   * - R2-6
     - The 6.6 Mohm divider costs the load step 0.4 to 0.5 mV at 1.5 V,
       10 pF: 34.42 to 34.91 mV at sf_hot, 31.87 to 32.28 mV at ff_hot,
       30.78 to 31.16 mV at tt. The row missed there already.
     - low
     - Kept: iq is under the architecture's 950 nA only with it (0.935 uA
       against 0.954 uA); the buffer's bias sets the load step and was left
       alone.
     - * tag_regulator rows load_step (34.9 mV) and iq in `signoff run` on
         the tree of commit 69a5c4c
   * - R2-7
     - Under the benches' last retry (100 fF on every node) PGEN rose to
       0.22 to 1.48 V at power-up; PGOOD stayed low because W was high. At
       tt and sf_hot, 3.3 V, 10 pF, no load, VOUT still drifted by 2.0 mV at
       the end of the run, so those two runs gave no figure.
     - low
     - None: W is low only with RUN high, and RUN starts at VSS on CRUN, so
       PGOOD is held low however PGEN starts. In the run of commit 69a5c4c
       every startup point gave its figures.
     - * tag_regulator rows pgood_start and startup_settle (80 values each)

Review of the trim hold and the timer's two thresholds
------------------------------------------------------

The fixes of Table 11 added a trim hold and a second threshold to PGOOD's
timer. One reviewer who had no part in them (not the reviewer of Table 11)
was given the architecture's section on the tag regulator, the locked limits
and that change (commit 69a5c4c, as a frozen copy), and ran decks of its own
with the benches' stimuli and internal probes: start-ups at eight corner
points, the dc bench's 40 mismatch samples at tt with the trim held off,
dips to 1.3, 1.1, 1.0 and 0.8 V held for 2 to 3 ms with returns of 1 us to
4 ms, slow VRAW ramps at 1 mV/us at the five corners, load steps at sf_hot and
ff_hot, line steps, and the 1 us ramps at seven points. Most runs used the
0.5 us step. The loop, psrr and ripple benches, mismatch away from tt and
temperatures other than the corners' were not run. The design was then
changed as the fourth column says (commit a08187c). Table 12 keeps the four
cases; the reviewer's decks were not kept in the project.

.. list-table:: Table 12. Cases of the review of the trim hold and the timer's two thresholds
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R3-1
     - The boost ended only 11 to 23 us before PGOOD in eight start-ups, and
       its end let VOUT overshoot while PGOOD rose: VOUT was 8.0 mV over its
       final value at PGOOD's rise at tt, 1.5 V, 10 pF, no load (1.6 mV in
       the design before), 9.7 mV at ff_hot, 1.5 V and 16.1 mV at ff_hot,
       3.3 V, and peaked 22.8 mV (2.0 %) over it after PGOOD at ff_hot,
       1.5 V. startup_settle at ff_hot, 1.5 V, 10 pF, no load went from 114.4
       to 149.4 us.
     - medium
     - The boost now fades: BSTB rises at its end through MS2P from MBT, a
       copy of the reference current (some 6.7 nA), into CBST (13 x 13 um),
       so the tail falls over some 10 us. At ff_hot, 1.5 V, 10 pF, no load
       VOUT's peak was 1.146 V against 1.161 V and settling 110.5 us against
       149.8 us (0.1 us step); at tt, 1.5 V the peak was 1.207 V against
       1.214 V (runs of the startup bench on copies of the netlist, outside
       CI).
     - * tag_regulator rows startup_settle, startup_peak and
         pgood_start_high in `signoff run` on the tree of commit a08187c
   * - R3-2
     - The latch SEEN flipped in ngspice with nothing driving it: it set at
       GDB's fall while PGEN was low (tt, 2.0 V, 50 uA, 0.5 us step, and in
       five more runs) and cleared while RUN was high in brownouts (three
       runs), so the hold's state depended on the time step; a set while W
       was high before the first PGOOD would lock the trim out.
     - medium
     - CSEEN (5 x 5 um, SEEN to VSS) and CSNB (5 x 5 um, VRAW to SNB) anchor
       the latch; with 37 fF on each the reviewer saw no flip in the same
       runs.
     - * the reviewer's runs with the two capacitors
       * tag_regulator rows pgood_start and pgood_brownout in
         `signoff run` on the tree of commit a08187c
   * - R3-3
     - After a long deep dip (tt, no load, 10 pF, VRAW 2.0 to 0.8 V for
       3 ms, back in 1 or 50 us) VOUT slides down from above through the
       window at 1.1 mV/us and takes some 90 us to cross it, longer than the
       timer: PGOOD rose 33 us after W fell, stayed high some 46 us while VOUT
       fell to 1.138 V (1.135 V with the 50 us return), fell and rose again.
       With the trim always on the result is the same (1.134 V). There
       before the change.
     - medium
     - Not fixed. The reference's kick on VRAW's rise (case Z2) and the pass
       gate left near VRAW are the supply-step change's; a timer reset while
       the OTA is far from balance, or a narrower band for PGOOD's rise, is
       left for it.
     - * none in CI: the brownout bench dips to 1.3 V for 50 us only
   * - R3-4
     - On a slow fall (2.0 to 1.0 V at 1 mV/us, 50 uA, 10 pF) PGOOD stays
       high below 1.14 V: 1.1386 V at tt (1.1387 V before the change),
       1.0998 V at fs_cold, 1.0805 V at ff_hot. At tt the 96 % threshold is
       at 1.1527 V and the comparator lags some 14 mV at 1 mV/us; at ff_hot
       VREF's process error sets most of it.
     - low
     - Not fixed (case Q4): VFT is not raised, because a load step must not
       drop PGOOD; the rate detector is not drawn.
     - * none in CI; the slow dip's decks, outside CI

Review of the supply-step change
--------------------------------

The review of the supply-step plan (cases Z1 to Z5, with U1 and U4 before them)
ran short transients of the netlist of commit 8bc130d and found that the plan
failed in both senses. Table 13 gives each case's fix as drawn now and the row
that covers it, then the cases of one reviewer who had no part in the change.
That reviewer was given the specification's supply-step rows, the rows that
must not get worse and the changed netlist, before CPG was cut from 30 to
20 um, MQG left out and MSC drawn (Tag regulator sizing, section Attempt 1 on
the supply-step rows). It ran the benches' linestep, brownout, startup, dc, load, loop, dip and ref decks at the named points on its own copies of the netlist, with and without the changed devices, supply events at other rates, sizes and sequences, dips to 0.6 to 1.0 V, a 920 MHz ripple transient and a DC run of the kick's clamp. vout_mismatch, line_regulation, phase_margin_no_load, psrr, tc, lowrail and slowramp were not run; its decks were not kept in the project.

.. list-table:: Table 13. Cases of the supply-step change
   :header-rows: 1
   :widths: 6 32 7 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - Z1
     - A capacitor into a diode is a one-way charge pump and is blind on the
       return from a dip.
     - high
     - No such detector is drawn. The injector's node QI rests between MQF
       and MQD, and each edge's charge passes through one of them, so QI is
       ready for the next edge in either sense at once. The brownout bench
       runs with and without a dwell at 1.3 V.
     - * row brownout_peak: 1.222 to 1.505 V, 14 of 20 values over 1.32 V in `signoff run` on the circuit of commit 9efa22e; with the dwell at most 1.465 V (pending row, attempt 1)
   * - Z2
     - A rise of 1.5 V in 1 us fires the reference's kick again: VREF to
       2.8 V, VOUT to the rail.
     - high
     - The kick is disarmed by state: MZK1 (gate HOLDB) and MZK2 (gate A)
       hold Z at VSS once the hold latch is released and while the core
       carries current; a power-on reset or a core without current arms it
       again. CPG (20 x 20 um) keeps the mirrors' Vsg through the step.
     - * row line_step_vref: 5.09 to 5.48 %, every point over 2 % in `signoff run` on the circuit of commit 9efa22e; VREF rose to 2.8 V as drawn before (pending row)
       * rows refok_vref and startup_peak and the reference's benches, at
         both maximum steps at every corner, in the same run: refok_vref at most 1.05 %, startup_peak at most 1.271 V, and every startup and ref run started (both steps, every corner); the kick is not held at ss_cold at 3 V/us, case R4-2
   * - Z3
     - A fall of 1.5 V in 1 us at 50 uA: MCP dumps into G, the pass device
       turns off, VOUT falls to 0.795 V.
     - high
     - MQF passes CQ dVRAW/dt out of SP, so SP follows VRAW down and MCP
       stops dumping once QI has moved some 0.15 V.
     - * row line_step_low: 1.044 to 1.222 V, 12 of 20 points under 1.14 V in `signoff run` on the circuit of commit 9efa22e (pending row)
   * - Z4
     - A pull-up of G proportional to VRAW's rate has no size that holds both
       the peak and the droop, because SP lags for up to 5 us after the ramp.
     - high
     - The rate's current goes into SP, not G: SP's need is exactly
       CCP dVRAW/dt, so SP does not fall behind and nothing is left to
       catch up after the ramp. The first 0.15 V of each edge still reaches
       G through MCP (section Attempt 1 on the supply-step rows).
     - * rows line_step_peak and line_step_low: 1.263 to 1.462 V and 1.044 V in `signoff run` on the circuit of commit 9efa22e (pending rows)
   * - Z5
     - PGOOD's rate detector would drop PGOOD in a fall inside VRAW's range.
     - medium
     - PGOOD's rate detector is not drawn, so it cannot fire in the range. It
       is left for the brownout's power-good rows, armed only below some
       1.7 V.
     - * row line_step_pgood: 0 to 3 falls, 14 of 20 points over 0 in `signoff run` on the circuit of commit 9efa22e (pending row)
   * - R4-1
     - The linestep bench gives no point within its rows (tt, 50 uA,
       10 pF: 1.366 V peak, 1.121 V low, VREF 4.05 %). At the start of each
       rise SP lags, MCP turns off and G sags from 0.424 to 0.180 V in 0.11 us
       until QI has climbed some 0.15 V. Other edges at 50 uA, 10 pF: 0.5 V/us
       gives 1.321 V (tt) and 1.436 V (ss_cold), 2.0 to 3.3 V gives a low of
       1.002 V (ff_hot).
     - high
     - Not fixed (attempt 1). A rest bias of QI shrinks the dead band only as
       the logarithm of its current, which iq cannot pay; the directions left
       for attempt 2 are in the sizing note, Open points.
     - * rows line_step_peak, line_step_low and line_step_vref (pending)
   * - R4-2
     - The kick is clamped, not disarmed, at ss_cold: MZK1 and MZK2 sink
       156 nA at Z = 0.1 V against CZ's 0.49 uA at 1.5 V/us and 0.98 uA at
       3 V/us. On a 3 V/us rise (1.5 to 3.0 V, 50 uA, 10 pF) Z reached
       0.87 V, VREF 0.96 V (+52 %) and VOUT 1.92 V for some 40 us; a fall
       followed at once by a rise gave 1.75 V. The same with a 0.01 us step.
     - high
     - Not fixed. A switch in MSP's source opened by the hold latch was tried
       on a copy of the netlist: the dip bench's 10 us dip to 0.7 V does not
       reset the latch, and the reference stayed without current at four
       corners (VREF 0.06 to 0.15 V). A detector of lost core current with a
       logic output must come first.
     - * row line_step_vref (pending); the 3 V/us edge is not a bench
   * - R4-3
     - MQG let SP drain into G through QI in a dwell in dropout (SP from
       1.14 to 0.115 V); on the return MCP stayed off and VOUT peaked at
       1.771 V (tt, 50 uA, 10 pF, with the dwell; 1.498 V before the change).
     - high
     - MQG is left out, and MSC, a pmos diode from VRAW, keeps SP within a
       threshold of VRAW in dropout. The same point reads 1.340 V.
     - * row brownout_peak in `signoff run` on the circuit of commit 9efa22e
   * - R4-4
     - brownout_peak misses without the dwell too: 1.395 V (tt, no load),
       1.504 V (ss_cold, no load). On the return QI starts at 0.176 V and the
       mirror PI 0.2 V under VRAW, so MQS is off while G falls from 1.12 to
       0.22 V.
     - high
     - Not fixed (attempt 1), as R4-1.
     - * row brownout_peak (pending): 1.505 V at ss_cold
   * - R4-5
     - CPG of 30 x 30 um slowed the reference: refok_vref 3.37 % at ff_hot,
       3.3 V, no load, 10 pF (1.67 % before); VREF entered 1 % at 92.6 us
       against 34.5 us.
     - medium
     - CPG is 20 x 20 um: 0.45 % at that point.
     - * row refok_vref, at most 1.05 % in `signoff run` on the circuit of commit 9efa22e
   * - R4-6
     - After a 3.0 to 1.5 V fall PI is left 35 mV above VRAW and QI at
       0.152 V, and PI takes some 10 us to return. A rise back to 3.0 V at
       once peaks at 1.458 V, after 5 us at 1.358 V (tt, 50 uA, 10 pF).
     - medium
     - Not fixed; a small pull-down on PI and a clamp of QI near its rest are
       left for attempt 2.
     - * row brownout_peak, no dwell (pending)
   * - R4-7
     - load_step worse with the change, mostly through MQG's drain on G:
       ff_hot, 3.3 V, 50 pF 30.89 against 29.30 mV.
     - medium
     - MQG is left out. At sf_hot, 1.5 V, 10 pF the bench read 34.94 mV with
       the path and 34.91 mV without it.
     - * row load_step, 22.7 to 34.9 mV in `signoff run` on the circuit of commit 9efa22e, as at
         a08187c
   * - R4-8
     - The reference gained a port KOFF, but the reference-alone instance of
       the ref bench and the deck of ``tests/test_sizing.py`` still had nine
       nodes: ngspice stopped, and reference_current, vref_mismatch and
       reference_settle gave no figure.
     - medium
     - Both instances tie KOFF to VSS (the kick armed, as on a supply of its
       own).
     - * stretch rows reference_current, vref_mismatch, reference_settle in `signoff run` on the circuit of commit 9efa22e
       * ``tests/test_sizing.py``, eq. (9) against ngspice
   * - R4-9
     - The injector's rest current is far above its note's 1 nA: iq at
       ff_hot, 3.3 V 1.002 against 0.967 uA, of which MQS some 16 nA, and
       VOUT there 2.2 mV lower (1.1383 V); at tt, 3.3 V 0.9413 against
       0.9355 uA.
     - low
     - Not fixed. Longer devices in the injector cut the rest to some 2 nA at
       tt but slowed it (line_step_peak 1.46 to 1.48 V at tt, 50 uA), and a
       sink on QI cost the rise 0.09 V. The iq row is met at 0.941 uA, 10.4 %
       over the 852 nA counted.
     - * row iq and row vout in `signoff run` on the circuit of commit 9efa22e


Review of the dip-return change
-------------------------------

One reviewer who had no part in the change was given the requirements and the
changed netlist before MDLL and MDLZ were drawn, and ran its own decks. Besides
case D1 it found that a rise from 1.5 to 3.3 V in 0.1 us at ss_cold still takes
VOUT to VRAW, and that dips to 1.0 to 1.2 V overshoot as the line step does
(Tag regulator sizing, Open points). Deep and short dips, the line step, the
brownout, the start-up and iq showed no fault.

.. list-table:: Table 14. Case of the dip-return change
   :header-rows: 1
   :widths: 6 32 7 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - D1
     - tt, 3.0 V to 0.7 V, 10 us, back over 20 us: HOLDB fell but REFOK
       stayed high, and VOUT reached 2.999 V.
     - high
     - LD and Z restart REFOK's delay (MDLL, MDLZ).
     - * the dipreturn deck with a 20 us return, five corners, outside CI
