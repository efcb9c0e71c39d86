.. ============================================================================
.. design_review.rst   faults found in the plan, and their cover
.. ============================================================================

========================
pentatrim design review
========================

1. Findings of the first review
===============================

The plan was checked by calculation from the kit's model cards before any
circuit was drawn, for ordinary operation, for limits, errors and mode changes,
and for its budgets. Each finding below gives the failing case, its severity,
the fix taken and the run or test that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The output filter budget left out the source resistance at vbg. With
       R_f C_f of 8 us, the whole time constant (R3 parallel ro3 + R_f)(C_f +
       2 pF) reached 12.5 to 17.6 us and 1% settling came to 103 us at wcs
       resistors.
     - high
     - The whole time constant is held to 8 us at wcs resistors. R_f is
       20 kohm and C_f 15 pF, so it is 5.6 us.
     - startup row at every corner (slow_cold has wcs resistors)
   * - R2
     - Uncascoded mirror legs see a VSD of 2.69 V on the core legs and
       2.10 V on the output leg, so the copy ratio moves with the supply
       (-46.7 dB at an Early voltage of 10 V) and with temperature.
     - high
     - All four legs are cascoded from one gate (vcas) that sits a weak VSG
       below vdd and follows the rail at high frequency.
     - psr_dc row at every corner, tc_trimmed row
   * - R3
     - Code 16 cannot reach +3% with 15 steps of 0.2%, and the step spreads
       with dVbe mismatch.
     - high
     - Correctable error is 15.5 steps, so the span is at least 6.0% with a
       step of 0.1936 to 0.200%, centred between codes 15 and 16; tap
       positions are computed from the core equations.
     - trim_span and trim_step rows at every corner, vref_trimmed over 30
       samples
   * - R4
     - At -40 C a second state with the bipolars off and the legs at V/R1
       has a loop error of a few microvolts, so 1 mV of offset holds vbg near
       0.5 V, where an inverter on vbg has already released.
     - high
     - The start-up compares a unit npn13G2 on Q1's base and emitter with a
       1/400 copy of the leg current and a fixed pull-up, so it holds the
       gate line low until the bipolars carry several percent of the leg
       current.
     - startup row at every corner; the loop error map (benches/loop_error.sp,
       run outside CI at slow_cold on the schematic) finds one working state at
       vbg 1.200 V and a restoring error below 103 uV while dVbe is under
       0.1 mV, a tenth of a 1 mV offset, so the case holds without the
       start-up
   * - R5
     - With the input pair's well on vdd, the tail had -0.12 to +0.23 V of
       margin at slow_cold, and the amplifier needed 15 uA, not 10 uA.
     - medium
     - The pair's well is tied to its common source, the tail is its own
       low-overdrive device, and 15 uA is budgeted for the amplifier.
     - vref_corners, psr_dc and phase_margin rows at slow_cold
   * - R6
     - The trim rows are defined at 27 C, but the corners tie ss to -40 C and
       ff to 125 C.
     - medium
     - The trim bench reads each corner's process and passives at 27 C, and
       the trimcode rows run at 27 C and 3.3 V.
     - trim and trimcode benches
   * - R7
     - The mismatch budget was off (solved gains, M1:M2 ratio left out, 2.5
       sigma on 30 seeds).
     - medium
     - The budget was redone with solved gains and 3 sigma, and Q1 and Q2
       raised to 24 and 192 units.
     - vref_trimmed row over 30 samples at three corners
   * - R8
     - A floating or mid-level trim pin leaves an hv inverter with both
       devices on and both MSB switches partly on.
     - medium
     - Weak pulls set code 16 on open pins, the first inverters are long, and
       both switch phases come from inverter outputs.
     - pins_open_code and pins_open_current rows at every corner
       (benches/pins_open.sp reports the code read and the supply current)
   * - R9
     - The hv gates are rated 3.3 V while the supply reaches 3.6 V.
     - low
     - The magnitude of VGS is kept below 3.3 V where the circuit allows;
       the benches print the largest magnitudes of VGS and VDS of any hv
       device, and the datasheet lists the nodes that see the full supply.
     - stress figures of the startup and psr benches

2. Cases from a second review
=============================

A second reading of the plan and the specification raised the four cases
below. Each was run on the shortest bench that shows it, and each that held is
kept as a row of signoff/pentatrim.toml or listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - In the zero-current state the sensor npn and the PMOS it is compared
       with both carry nothing, so only leakage and old charge set the sense
       node, and after a supply dip it can still read released.
     - high
     - The sense node has an always-on pull-up of 3 to 14 nA, a 1:30 mirror
       of a trickle set by a long NMOS with its gate on vdd, weaker than the
       sensor's 53 nA at -40 C. The case held: a pull-up made of one weak
       device took about 50 us to act, see the design notes.
     - startup_from_off row at every corner
   * - 2
     - The start-up row measures settling to its own final value, so a part
       that latches near 0.5 V or stays at 0 V would pass, and no run starts
       from a zero-current state at a steady supply.
     - high
     - The settling measure fails unless the final Vref lies within 3% of
       1.200 V, and the startup_off bench starts at full supply with the
       gate line and the cascode bias at vdd and the sense node released.
     - startup and startup_from_off rows at every corner
   * - 3
     - With one inverter per bit the true phase is the pin, and a legal low
       level of 0.3 vdd at 3.6 V partly turns on a switch against taps near
       0.5 V, joining taps 16 codes apart.
     - medium
     - Already handled: both switch phases come from inverter outputs on a
       filtered rail, never from the pin. At fast_hot the pins at 0.3 and
       0.7 vdd move Vref by 1e-8 %.
     - pin_level_shift row at every corner
   * - 4
     - The specification binds trimmed Vref, TC, both PSR rows and phase
       margin to extracted results, but the only configuration is of kind
       models, which judges the schematic, and no configuration checks DRC or
       LVS of bandgap_core.
     - high
     - The core is drawn (layout/bandgap_core.py). signoff/core.toml, of kind
       analog, checks its DRC, LVS and extraction and runs core_vref on it,
       and signoff/pentatrim.toml simulates the extracted core in every row.
       The extracted core slows the benches (design notes, section 5.5).
     - signoff run signoff/core.toml, and every row of
       signoff/pentatrim.toml

3. Findings of the review of the first cut
==========================================

The first cut was read and run on its landed commit: the CI run, the vref,
psr, loop, startup and startup_off benches at eight crossing settings, a
supply dip and square ripple on the supply. The crossings met every row they
measure and the dip recovered. The five findings below needed work.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The start-up pulled the gate line to vss through 10 uA, and the legs
       settle at or above that current, so vbg headed for 2.8 V. Peak Vref
       on the schematic was 1.9 V at tt, up to 2.7 V at slow_cold, 3.4 V from
       the held-off state and 2.4 V after a dip to 1.5 V. A 1.2 V gate on the
       output, or a regulator that uses it, would see up to 2.8 times its
       value.
     - high
     - While it holds, the start-up ties the gate line to diode-connected
       copies of a leg device fed with a Vbe/R hold current near 1.5 times
       the CTAT share, and a follower keeps the gate line above the folding
       level at low supply (design notes, sections 3.12 and 3.13). The
       highest peak is now 1.2855 V at the crossings (ss, -40 C, 3.6 V,
       extracted core) and 1.2869 V over 30 mismatch samples (slow_cold,
       schematic), against 1.32 V (design notes, section 7).
     - startup_peak, startup_off_peak, startup_dip_peak (at most 1.32 V) and
       startup_dip (at most 100 us) at every corner; start-up over 30
       mismatch samples and at the crossings (design notes, section 7)
   * - S2
     - signoff rebuilds each extracted npn13G2 with nx alone, so the kit's
       self-heating (selft=1) returns on every unit and dummy of the
       extracted core, which could stall the solver at zero current and at
       -40 C.
     - high
     - The extracted core was run as signoff builds it on the benches most
       likely to stall (startup and startup_off at slow_cold, trim with one
       part, loop, psr, vref). None stalled and the figures equal the
       schematic's within 1 dB and 0.2 us, so the project signs off on
       signoff's own netlist (design notes, section 5.5). A later stall of
       the vref bench at fast_hot came back with selft=0 on every unit too,
       and was cured by trtol=1 in both configurations (design notes,
       section 3.14).
     - every row of signoff/pentatrim.toml on the extracted core
   * - S3
     - The model's PTAT term without a temperature term on the emission
       coefficient leaves about 1 mV at the ends of the range.
     - medium
     - The model's PTAT term carries n(T) = n0 (1 + TNF (T - T0)), fitted on
       x - z at four temperatures (TNF 1.65e-4/K). The units' collector to
       substrate leakage bends dVbe by a further 0.19 mV at 125 C, so dVbe
       carries a leakage share with the temperature law of the kit's card
       as well. The model agrees with the extracted transistors within 0.091
       to 0.098 mV at the three corners (design notes, section 8).
     - model_agreement at every corner (model bench); tests/test_model_fit.py
       recovers known parameters from synthetic data
   * - S4
     - The kit's deck counts the fixed npn13G2 cell's uncontacted p+ ring as
       a substrate tie, so its LU.b check passes with no real tie drawn.
     - low
     - layout/rules.py counts only p+ taps that carry a contact and lie on
       the vss net, and measures the wide-line spacing rules as well. Its
       bench runs are voided by signoff, because the script reads the GDS
       rather than a netlist, so a pytest case stands in.
     - tests/test_rules.py (a passing layout, a tie just beyond 20 um, an
       uncontacted ring alone, each spacing violation, a missing and an
       unreadable GDS) and tests/test_layout.py on the drawn core; the rows
       tie_distance and wide_line_spacing stay in signoff/pending with
       reasons starting 'tool:'
   * - S5
     - The trimmed TC follows the untrimmed error that is not PTAT, about
       2.8 ppm/C per mV. Over 300 samples at tt on the schematic one part
       reached 90.8 ppm/C. The amplifier's offset and the core MOS mirror
       ratio set most of that error, and the nominal part was centred at
       1.1955 V, so every part lost about 12 ppm/C of tilt to the trim.
     - high
     - The untrimmed part was centred on 1.200 V (R1, R2 and R3 of 53, 5 and
       61 units), the mirror legs and cascodes were made larger and longer,
       the amplifier pair was lengthened and its folding sinks enlarged. Over
       300 samples at tt on the schematic the trimmed TC now has a mean of
       13.2 ppm/C, a sigma of 7.3 and a worst part at 43.6 ppm/C, none above
       50 (design notes, section 6). The production lot on the extracted
       core gave a mean of 13.0, a sigma of 6.2 and a worst part at
       33.4 ppm/C over the 298 of 300 parts that gave figures (design notes,
       section 6.4).
     - tc_trimmed and vref_trimmed rows over 30 samples at three corners;
       the 300-sample trim run at tt and its split by block (design notes,
       section 6); the production lot of commit 82c1bf8 (design notes,
       section 6.4)

4. Findings of the review at the specification's close
======================================================

The landed reference was run and read at the close of the specification:
the CI run in a fresh clone, single schematic runs of the operating points,
the noise shares, a held start-up, square supply ripple and a supply dip,
the drawn core, and the Python, documents and planted faults. A second
review read the plan for the power-down mode, the noise levers and the
fast-settle bypass against the built cells, without simulation (P1 to P5).
Each finding below gives the failing case, its severity, the fix taken and
the run or row that covers it now. T6 and T7 concern the drawing of the
blocks and are fixed with it, and the area of P5 belongs to the assembled
macro, so those three rows name no fix here.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The noise stretch row was never attempted: 193 uVrms at fast_hot
       against 125, a white floor of 0.94 uV/sqrt(Hz) up to the 28 kHz
       output pole, with the trim path 41% of the power, the input pair
       19%, the mirror legs 15% and R2 9.5%.
     - medium
     - The amplifier's pair and tail were enlarged, the divider went from
       400 to 200 kohm with 2u switches, and the output pole was lowered to
       about 13 kHz (R_f of 200 kohm, C_f of six 30u gates) with a
       fast-settle bypass of R_f (design notes, section 4). The mirror legs
       were not degenerated, because that needs the core drawn again.
     - noise row at every corner; noise_goal (60 uVrms) is listed in
       signoff/pending with its best figure, 114.6 uVrms at fast_hot (CI
       run of commit 5ad88ec)
   * - T2
     - 300 mVpp of square supply ripple moved mean Vref by up to -0.97 mV
       at 10 MHz at slow_cold. The Vbe nodes x and z carried the ripple,
       and the bipolars rectified it (design notes, section 10.1).
     - medium
     - XMCX and XMCZ, MIM capacitors of about 3 pF, decouple x and z to
       vss (design notes, section 10.2).
     - ripple_shift at 100 kHz, 1 MHz and 10 MHz at every corner; the
       design bench ripple_nodes
   * - T3
     - The amplifier's PMOS cascode bias sat 0.35 V low because of XMP8's
       body effect. XMP5 ran into triode at slow_cold 2.7 V, and the margin
       figure left XMP5 out.
     - low
     - vcp comes from its own weak PMOS diode. Every cascode keeps 0.33 V
       or more at the crossings (doc/notes/error_amp.rst, section 3).
     - least_margin_v and cascode_margin_v of error_amp_open and
       error_amp_loop, over every device
   * - T4
     - The datasheet plot script accepted one temperature sweep while the
       trim bench wrote two legs, so make datasheet stopped on every run,
       and its test wrote the old layout.
     - high
     - The bench and the plot script read the sweep through one reader,
       which joins every leg, and make datasheet takes its lot from RUN.
     - tests/test_curves.py runs ngspice on the bench's own sweep lines;
       make datasheet on the CI run
   * - T5
     - The stress figures and the trim bench's out_of_range were printed
       with no row, so a clamped part or a VGS spike passed unseen.
     - medium
     - Rows bound the largest hv VGS and VDS to 3.63 V, and the startup
       bench reads them from every time step. trim_in_range reads
       out_of_range at every sample.
     - stress rows and trim_in_range at every corner
   * - T6
     - Every via of the core is a single cut. One open cut kills a part.
     - high
     - Belongs to the drawing of the blocks, with a rule on single cuts.
     - not covered yet
   * - T7
     - A third of the core is empty, and the legs' fingers spread unequally
       in one 19-finger row.
     - medium
     - Belongs to the drawing of the core again, in two rows of common
       centroid.
     - not covered yet
   * - T8
     - CI took 2521 s on 8 cores, past 120 minutes on 2 cores, trimcode
       alone 29 minutes at slow_cold.
     - medium
     - trimcode reads its codes from one transient, the trim bench sweeps
       on a netlist without capacitors, the dip bench runs as one transient
       and psr solves its operating point once (design notes, section 3.17).
     - the CI time and the summed CPU time that make signoff prints; the
       CI run of commit 5ad88ec took 2129 s on 8 cores and 254.7
       CPU-minutes, so ci_time stays in signoff/pending
   * - T9
     - Documents gave figures that the named command cannot print, and
       named run folders of one machine.
     - low
     - Folders are given as RUN, the production lot report that named one
       was withdrawn with the circuit changes, and figures without a
       committed command were taken out.
     - reading the documents against the commands
   * - P1
     - Degenerated mirror legs would leave the start-up's undegenerated
       replicas setting too little current, so the part would hold near
       0.7 V at fast_hot.
     - high
     - The mirror legs are not degenerated, so the replicas stay equal to
       the legs.
     - start-up rows at every corner
   * - P2
     - A large R_f makes vref a high-impedance source, and the disable
       switch on vref leaks at 125 C, a shift that the 27 C trim cannot
       remove.
     - high
     - load_shift bounds the shift under 1 nA at the pin. The discharge
       switch is a series pair whose middle sits at vdd while en is high.
     - load_shift and en_off_vref at every corner
   * - P3
     - The en pull-up cannot be fed from a bias that en low cuts, since an
       open en would then pull itself low and never start.
     - high
     - Three 0.3u/10u PMOS diodes in series, with a MIM to vdd that lifts
       an open en with the supply and a keeper that is off while disabled.
     - en_off_current, en_open on both ramps, en_mid rows
   * - P4
     - With a larger C_f the start-up nears 100 us, and a bypass armed by
       the hold alone stays open after a dip that leaves the start-up
       released.
     - medium
     - C_f + 2 pF stays under 26 pF. The bypass timer is armed by the hold,
       by the gate-line clamp and while disabled. The start-up benches run
       with the timer at its short corner.
     - vref_cap, settle_fine, startup, startup_from_off and startup_dip
       rows at every corner
   * - P5
     - The macro's area goal cannot be met with a MIM Cc.
     - medium
     - Cc is a 600u/20u PMOS gate, 48 to 53 pF inverted, 12,000 um2 against
       22,500 um2 of MIM (doc/notes/error_amp.rst, section 4). The area of
       the whole macro belongs to its assembly.
     - phase_margin and psr rows at every corner
   * - T10
     - Documents held hv stress to 3.63 V and off current to 50 nA for any
       en; each en edge overstresses the trim network, and en near 0.3 vdd
       draws far more.
     - medium
     - Both stated; circuit unchanged.
     - signoff/pending, en-edge-stress
