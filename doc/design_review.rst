Design review
=============

The tag supply of AKIS was planned before any block was drawn. In the review
of the plan, reviewers who had no part in it were given only the requirements
and the plan. They worked concrete cases through it at the worst corner,
recomputed its budgets and reported only faults that they could show with a
failing case. We fixed the plan after each finding, and no limit was eased.
Table 1 keeps each finding with its failing case, its severity, the fix or the
reason for none, and the test or run that covers it.

Only the primitive library is being built now. None of the rows, faults and
studies of tag_regulator, rectifier and otp_read named below exists yet, and
each is marked (to be built). They stand in ``signoff/pending`` under their
block until they are met.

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
     - * tag_regulator row load_step (to be built)
       * regulator sizing study (to be built)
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
     - * tag_regulator rows vout and vout_mismatch (to be built)
       * regulator sizing study (to be built)
   * - R3
     - The plan set I1 = I2, which forces R2/R1 = Vgs/(nVT ln k) = 8.2. That
       gives a bracket of 2 Vgs (1.10 V), about 1,100 ppm/C, and VOUT of
       1.125 V at tt and -30 C. Zero TC needs R2/R1 of about 3.4. A recount
       with three branches gives 915 to 1,185 nA against the 1 uA row.
     - high
     - The reference is sized from the zero-TC condition, with I1 about 30 nA
       and I2 made once. The budget is 795 nA, and the sizing study must show
       at least 10 % margin. The resistors take about 50,000 um2.
     - * tag_regulator rows iq, vout and reference_tc (to be built)
       * eq. (9) of Regulated Voltage Supply for Passive RFID Tag, section 6,
         against the ngspice operating point (to be built)
   * - R4
     - Start-up at tt, VRAW 1.5 V, no load, 50 pF. The Miller-slewed rise
       takes 39 us, the ringing 28 us and the VREF node 8 to 17 us, so at
       least 75 us against 50 us. With no sink an overshoot decays through the
       divider in about 240 us. The Miller capacitor lifts VOUT by
       3.0 V x Cc/(Cc + 10 pF), which passes 1.32 V once Cc exceeds 7.9 pF.
     - high
     - Dynamic gate drive, a soft-started VREF, an over-voltage sink on VOUT
       that is off in regulation, and Cc well under 7.9 pF.
     - * tag_regulator rows startup_settle and startup_peak, at no load and
         50 pF among their points (to be built)
   * - R5
     - At no load the output pole is a fifth of its value at 1 uA. A loop
       with 45 deg at 1 uA has 21 to 30 deg at no load, where every start-up
       and load step begins.
     - high
     - Phase margin is also held at no load, and a row was added for it.
     - * tag_regulator row phase_margin_no_load (to be built)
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
         pgood_in_band (to be built)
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
     - * rectifier rows limiter_clamp, limiter_leak and limiter_peak
         (stretch) (to be built)
       * tag_regulator row vout at VRAW 3.3 V (to be built)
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
         moves it (to be built)

Second review of the plan
-------------------------

A second review of the plan found five more cases by reading the plan and the
specification. Nothing was simulated for them, and the figures below are hand
estimates. The severity is our own judgement. High means that the tag can fail
to start, to flag its rail or to read its ID in a field where it is meant to
work. Medium means a false pass or a failure confined to the edge of the
operating range.

None of the blocks concerned (dc_limiter, rectifier, otp_read and the PGOOD of
tag_regulator) exists yet, so the status of every case is not built yet. Its
bench is (to be built), and the case stands in ``signoff/pending`` under its
block's rows (``rectifier:*``, ``otp_read:*``, ``tag_regulator:*``) until that
bench passes.

.. list-table:: Table 2. Cases of the second review of the plan
   :header-rows: 1
   :widths: 5 33 10 37 15

   * - No.
     - Failing case
     - Severity
     - Fix the design will take
     - Status
   * - S1
     - The limiter shorts VRAW before VREF is up, so the tag may never start.
       VRAW and VREF start at 0 V at -10 dBm. The limiter compares about
       VRAW/5 with VREF, and while VREF is 0 any VRAW reads too high. The
       comparator turns the wide leak-off nmos on and VRAW sticks near 0.7 V.
       The reference needs about 1.3 V (1.44 V at ss_cold), so VREF never
       rises. No row shows this, because limiter_leak has VREF present and the
       RF benches start VRAW near its settled value.
     - high, because the tag stays dead at its normal input power
     - The leak-off gate is held at VSS until the regulator's reference-ready
       signal is asserted, so tag_regulator gives that signal to dc_limiter.
       Only the diode backstop limits VRAW before then. A bench starts
       rectifier, dc_limiter and tag_regulator together from 0 V at -10 dBm,
       and VOUT and PGOOD must rise.
     - Not built yet. The start-up bench is (to be built) and stands under
       ``rectifier:*``.
   * - S2
     - The OTP read can drain VRAW and restart without end in a weak field. At
       -21 dBm the rectifier gives about 3.6 uW (2.4 uA at 1.5 V), all taken
       by the 1 Mohm load and the regulator. The rows allow 20 uA for 10 us
       (200 pC), and even the 50 pJ stretch target is 42 pC. With 100 pF on
       VRAW, 42 pC takes 0.42 V, so VRAW falls from 1.5 V to about 1.1 V. The
       headroom detector drops PGOOD and EN, VRAW recovers and the read
       restarts, again and again. The chained bench fixes VRAW at 1.5 V, so it
       passes, and the plan sets no storage capacitance.
     - medium, because it appears only near the sensitivity limit, but there
       the ID is never read
     - VRAW gets a minimum storage capacitance, set from the read charge and
       the headroom detector's hysteresis, so that one read cannot take VRAW
       below the detector's falling threshold. A chained run feeds VRAW from
       that capacitor and a weak source.
     - Not built yet. The chained run is (to be built) and stands under
       ``otp_read:*``.
   * - S3
     - The RF bench starts near the settled VRAW, so limiter_peak cannot see
       the start-up overshoot. The row takes the highest VRAW over the whole
       +9 dBm drive, start included. Starting at 3.0 V with the reference
       biased hides the real start, where only the diode chain limits VRAW.
       That chain needs about 3.5 V to sink 100 uA at ss_cold, while +9 dBm
       at 40 % gives about 1 mA. VRAW therefore passes 3.3 V at each entry
       into a strong field.
     - medium, because it is a false pass of a stretch row, though the
       overshoot stresses the 3.3 V devices
     - limiter_peak runs from VRAW = 0 V with every internal node discharged.
       The initial condition near the settled VRAW is kept only for settled
       figures. The diode backstop is sized to hold VRAW under 3.3 V with the
       +9 dBm current (about 1 mA at ss_cold) before VREF is up.
     - Not built yet. The start-from-zero run of limiter_peak is (to be built)
       and stands under ``rectifier:*``.
   * - S4
     - PGOOD is judged against VREF, so it cannot tell that VOUT is out of
       band. At ss_cold VREF is 5.7 % high, VOUT settles at 1.268 V and PGOOD
       goes high. No row checks VOUT above 1.26 V while PGOOD is high. At
       ff_hot VOUT settles at 1.13 V and PGOOD rises too. PGOOD judged against
       the same VREF cannot detect an out-of-band VOUT caused by VREF error.
       This contradicts the trim sequence of the AKIS architecture (section
       Accuracy and trim), which rests on PGOOD being unable to rise while the
       untrimmed VOUT is out of band.
     - high, because PGOOD is asserted on a rail outside 1.14 to 1.26 V and
       the trim sequence rests on the opposite
     - The trim section of the AKIS architecture is to be corrected. Only a
       trimmed VREF makes PGOOD valid, so the trimmed release must gate PGOOD
       with trim-done. Until then PGOOD's band is unmet and listed. A separate
       check fails whenever PGOOD is high with VOUT above 1.26 V.
     - Not built yet. The check of PGOOD above 1.26 V is (to be built) and
       PGOOD's band stands under ``tag_regulator:*``.
   * - S5
     - The OTP path has no output that tells the logic when the ID is valid.
       PGOOD both tells the logic that the rail is good and starts the read,
       which may take 10 us. Logic that leaves reset on PGOOD samples the
       latches before they resolve. read_errors and chain_errors look at the
       bits after the read, so they pass.
     - high, because the logic can take a wrong ID
     - otp_read gets a port table with a DONE output. DONE is low from
       power-up and whenever EN is low, and rises only once all eight latches
       have resolved. The logic samples the ID on DONE. The chained bench
       checks that the bits are right when DONE rises.
     - Not built yet. The DONE check in the chained bench is (to be built)
       and stands under ``otp_read:*``.
