.. ============================================================================
.. datasheet.rst   datasheet of the pentatrim bandgap reference
.. ============================================================================

=====================================================
pentatrim, 1.200 V bandgap reference with 5-bit trim
=====================================================

1. Description
==============

pentatrim is a bandgap voltage reference hard macro in IHP SG13G2. It gives
1.200 V at vref from a supply of 2.7 to 3.6 V over -40 to 125 C and drives up
to 2 pF of MOS gate load. Five static trim pins set Vref in 32 equal steps of
0.1965% during production test, and open pins select the middle code 16.

The core sums currents. Each cascoded PMOS leg carries a CTAT current, the
base-emitter voltage of Q1 over R1, and a PTAT current set by the difference
of the base-emitter voltages of Q1 (24 npn13G2 units) and Q2 (192 units). The
output leg mirrors the sum into R3, which scales the 1.066 V zero-TC voltage
of the unit device up to 1.200 V. The error amplifier holds node y at a tap of
the trim divider that spans x to z, so the code sets the PTAT share of the
current. The amplifier's compensation capacitor returns to vdd, so the gate
line of the mirrors follows supply ripple and the leg currents stay fixed. Until
the bipolars conduct, the start-up circuit senses x and ties the gate line to a
diode-connected replica of the mirror legs. It then lets go and draws less than
0.3 uA. An RC filter (R_f of 200 kohm, C_f of six hv NMOS gates) lies between
the core output vbg and the pin vref, and sets the pole that limits the
output noise, near 13 kHz. While the start-up holds, and for a timer of about
80 us after it lets go, a switch shorts R_f, so the part settles through R3
alone. Square supply ripple on the Vbe nodes x and z would rectify in the
bipolars, so both divider ends are decoupled to vss.

The pin en powers the part down. With en low the gate line is held at vdd,
the amplifier's bias lines sit at their off rails, the start-up trickle and
the trim pulls are cut, and a series switch pair holds vref at vss. With en
at vss the macro then draws about 10 nA at tt. A low level near 0.3 vdd
keeps the part off but draws much more than 50 nA at tt, the crossover
current of the start-up's en inverter (XMEN1 against XMEP1), because the hv
NMOS threshold lies below 0.3 vdd. An open en is pulled high by a bias-free
pull-up, and on en rising the part starts as from the zero-current state.

The following diagram shows the blocks and the nets between them. vdd and vss
reach every block, and the output filter uses vss alone.

::

                          ┌─────────────────────────┐  vbg  ┌───────────────┐
       ┌───────────┐  x   │ bandgap_core            ├──────►│ output_filter ├──► vref
       │  startup  │◄─────┤  Q1, 24 units, on x     │       │  R_f, C_f     │
       └─────┬─────┘      │  Q2, 192 units, on z    │       └───────────────┘
             │            │  R1a, R1b, R2, R3       │
             │            │  cascoded PMOS legs     │
             │            └──┬─────────┬─────┬───▲──┘
             │             x, z        y   ibias │
             │       ┌───────▼──────┐  │     │   │
             │       │ trim_network │  │  ┌──▼───┴───────┐
             │       │ tap on x..z  ├──┼─►│ error_amp    │
             │       └───────▲──────┘  └─►│ Cc to vdd    │
             │               │  tap and y └──────┬───────┘
             │         trim4..trim0              │
             └──────────────── gate ─────────────┘

2. Pinout
=========

The macro has nine pins, listed in the following table.

======  =========  ==============================================  ============================================
Pin     Direction  Function                                        Level
======  =========  ==============================================  ============================================
vdd     supply     positive supply                                 2.7 to 3.6 V
vss     supply     ground and substrate ties                       0 V
vref    output     reference voltage, through R_f of 200 kohm      1.200 V after trim, up to 2 pF of MOS gate;
                   and C_f of about 23 pF                          vss while en is low
en      input      enable, high or open: on, low: powered down     CMOS, as trim4, bias-free pull-up of about
                                                                   10 nA; off current: see below the table
trim4   input      code bit 4 (most significant), weak pull-up     CMOS, high above 0.7 vdd, low below 0.3 vdd
trim3   input      code bit 3, weak pull-down                      CMOS, as trim4
trim2   input      code bit 2, weak pull-down                      CMOS, as trim4
trim1   input      code bit 1, weak pull-down                      CMOS, as trim4
trim0   input      code bit 0 (least significant), weak pull-down  CMOS, as trim4
======  =========  ==============================================  ============================================

The supply current with en low in section 3 holds with en at vss. A low
level on en near 0.3 vdd keeps the part off, but draws much more than 50 nA
at tt through the en input stage (section 1).

The pulls carry about 30 nA, so open pins read code 16, and a pin driven
through 1 Mohm moves by about 30 mV. The code is static, set once in production
test. In every run of this datasheet vref drives the gate of a 22u by 22u hv
NMOS (about 2 pF) and no DC load.

3. Electrical characteristics
=============================

Every figure below comes from the CI run of commit 5ad88ec (``signoff run
signoff/pentatrim.toml`` on a fresh clone), in which the core is the
extraction of its drawn layout and the error amplifier, trim network,
start-up and output filter are schematic. Least and greatest are taken over
the corners tt (tt, 3.3 V, 27 C), slow_cold (ss, 2.7 V, -40 C, wcs passives)
and fast_hot (ff, 3.6 V, 125 C, bcs passives), and over the mismatch samples
where the conditions name them. Typical is the figure at tt. The last column
names the bench. Benches without a trim step run at code 16 with en high,
and the trim bench reads and trims every part at 27 C and 3.3 V with the
process and passives of its corner. The start-up benches run the fast-settle
timer at half its length.

======================  ==============================  =======  =======  ========  =====  ========================  ===================
Parameter               Conditions                      Least    Typical  Greatest  Unit   Source                    Run, bench
======================  ==============================  =======  =======  ========  =====  ========================  ===================
Vref, untrimmed         code 16, no mismatch            1.1936   1.1993   1.2031    V      extracted core            CI, vref
Untrimmed error         distance from 1.200 V           0.056    0.056    0.536     %      extracted core            CI, vref
Trimmed error           27 C, 2.7 to 3.6 V, 90 parts    0.0024            0.0991    %      extracted core            CI, trim
TC, trimmed             box, -40 to 125 C, 90 parts     6.17              35.48     ppm/C  extracted core            CI, trim
Trim span               code 0 to 31, 27 C, 3.3 V       6.060    6.092    6.113     %      extracted core            CI, trimcode
Trim step, largest      adjacent codes, 27 C, 3.3 V     0.1955   0.1966   0.1972    %      extracted core            CI, trimcode
PSR at DC               0.1 Hz                          -105.4   -105.4   -86.6     dB     extracted core            CI, psr
PSR in band             worst, 1 kHz to 100 MHz         -48.3    -47.7    -47.7     dB     extracted core            CI, psr
Phase margin            filter and 2 pF load            75.1     78.3     81.2      deg    extracted core            CI, loop
Unity-gain frequency    loop at the gate line           0.077    0.118    0.159     MHz    extracted core            CI, loop
Start-up time           to 1%, 10 us ramp               42.1     44.5     52.1      us     extracted core            CI, startup
Start-up time           to 1%, 1 ms ramp                0.0      0.0      0.0       us     extracted core            CI, startup
Start-up peak           Vref, both ramps                1.1936            1.2033    V      extracted core            CI, startup
Start from rest         to 1%, steady supply            42.7     43.4     50.9      us     extracted core            CI, startup_off
Settling to 0.1%        10 us ramp                      61.2     62.5     69.1      us     extracted core            CI, settle_fine
Recovery after a dip    to 1%, dips to 1.5 and 0.8 V    10.2              43.8      us     extracted core            CI, startup_dip
Peak after a dip        Vref, dips to 1.5 and 0.8 V     1.1936            1.2031    V      extracted core            CI, startup_dip
Supply current          code 16                         32.29    35.16    38.05     uA     extracted core            CI, vref
Start-up current        once released                   0.206    0.280    0.280     uA     extracted core            CI, startup_current
Output noise            1 Hz to 5 MHz                   96.1     104.1    114.6     uVrms  extracted core            CI, noise
Load shift              1 nA drawn at vref              0.467    0.508    0.554     mV     extracted core            CI, load_shift
Capacitance at vref     C_f and 2 pF load               24.03    24.73    25.45     pF     extracted core            CI, load_shift
Ripple shift            300 mVpp square, 0.1 to 10 MHz  0.003             0.129     mV     extracted core            CI, ripple
Supply current, en low  en at vss                       0.036    10.08    47.07     nA     extracted core            CI, en_off
Vref, en low            en at vss                       2.2e-08  2.7e-06  1.9e-03   mV     extracted core            CI, en_off
Start from en           to 1%, steady supply            42.9     43.9     50.3      us     extracted core            CI, en_rise
Start after en pulse    2 us low, to 1%                 42.4     43.8     51.6      us     extracted core            CI, en_pulse
Start with en open      to 1%, 10 us ramp               42.2     44.7     52.2      us     extracted core            CI, en_open
Peak after en           en_rise, en_pulse, en_open      1.1936            1.2031    V      extracted core            CI, en_*
Supply current, en      vdd/2 through 1 Mohm            33.29    36.38    39.33     uA     extracted core            CI, en_mid
Code read, open pins    trim4 open, trim0 at vdd/2      16       16       17               extracted core            CI, pins_open
Supply current          same pin state                  32.47    35.63    39.35     uA     extracted core            CI, pins_open
Vref shift, pin levels  0.3 and 0.7 vdd, code 15        1.7e-08  5.1e-08  1.0e-06   %      extracted core            CI, pin_levels
Model against           -40 to 125 C, code 16           0.0885   0.0936   0.0980    mV     model and extracted core  CI, model
======================  ==============================  =======  =======  ========  =====  ========================  ===================

The 1 ms ramp gives a start-up time of 0 us because Vref is already within 1%
of its final value when the supply reaches 2.7 V. The trim step is the
largest of the 31 steps at each corner. The output noise meets its stretch
limit of 125 uVrms at every corner. The project's goal of 60 uVrms is missed,
because the core's own devices carry 58% of the noise power at fast_hot and
the output pole sits at both of its bounds, the load shift and the
capacitance at vref (design notes, section 4).

4. Trim procedure
=================

Vref is trimmed once in production test at 27 C and 3.3 V, in the following
steps.

1. Apply code 16 and read Vref (V16).
2. Take the code as 16 + round((1.200 V / V16 - 1) / 0.001965), rounding halves
   away from zero, where 0.1965% is the step of the design as a share of V16.
   A code below 0 or above 31 is limited to the range, and the part is
   reported as out of range.
3. Apply that code and read Vref again to confirm it.
4. If the confirming reading lies more than half a step (1.18 mV) from
   1.200 V, move one code towards 1.200 V, read once more and keep the code
   whose reading is the closer of the last two. No further move is made.
5. Report the part as out of range when the final reading is still more than
   half a step off and the code that would reduce the error lies outside 0 to
   31. Such a part is not passed.

A reading that is not a number, or that lies outside 0.6 to 1.8 V, cannot come
from a working part at any code and is refused as a contact or tester fault.
The part is then not trimmed. The procedure is ``trim_part`` of the production
trim (trim/procedure.py), and the trim bench runs it on every simulated part.

In the CI run of commit 5ad88ec (extracted core, 30 mismatch samples at each
corner) no part was out of range, and the trimmed parts stay within 0.0991%
of 1.200 V from 2.7 to 3.6 V at 27 C, against a limit of 0.3%.

5. Untrimmed spread over mismatch
=================================

The spread of Vref at code 16 before trim, and what the trim procedure makes
of it, is measured by the trim bench over 30 mismatch samples at each corner
in CI. The following table gives the figures of the CI run of commit 5ad88ec
(``python3 -m trim.summary build/signoff/pentatrim --corner CORNER
--samples 30``, extracted core).

==============================  ===============  ===============  ===============
Figure                          tt               slow_cold        fast_hot
==============================  ===============  ===============  ===============
Untrimmed Vref, mean            1.20169 V        1.20796 V        1.19782 V
Untrimmed sigma                 5.36 mV          5.39 mV          5.32 mV
Trimmed error, worst            0.0960%          0.0978%          0.0991%
Trimmed TC, mean                15.55 ppm/C      16.30 ppm/C      14.44 ppm/C
Trimmed TC, worst               33.48 ppm/C      35.48 ppm/C      31.34 ppm/C
Parts out of range              0                0                0
==============================  ===============  ===============  ===============

The production lot of 300 parts (``make lot``) has not been run on the
present circuit. Figure 1 shows the histograms of the 30 parts at tt.

.. figure:: plots/lot.png
   :width: 100%

   Figure 1. Untrimmed Vref at code 16, code chosen, trimmed temperature
   coefficient and trimmed error of the 30 mismatch samples at tt (trim
   bench, CI run of commit 5ad88ec, extracted core).

6. Absolute maximum ratings
===========================

No run went beyond the supply range of the specification, so the following
ratings are the limits that the runs cover. The ratings of the kit's sg13_hv
devices apply beyond them.

==========================  =====  ========  ====
Parameter                   Least  Greatest  Unit
==========================  =====  ========  ====
Supply, vdd to vss          0      3.6       V
Trim pins                   vss    vdd
en (note 1)                 vss    vdd
Temperature, operating      -40    125       C
==========================  =====  ========  ====

Note 1: en may lie anywhere from vss to vdd, but each edge of en drives hv
devices of the trim network beyond 3.63 V for a short time; see the
paragraph after the stress table below.

Every MOS device of the macro is an sg13_hv device. Several see the full
supply between two terminals in normal operation, so the supply rating leaves
them no margin. The following table lists their nodes. They were found by the
stress check of the measurement library (the gate-source and drain-source
voltage of each hv device), applied to the operating point of the psr bench at
each corner of the CI run of commit 6f40f37, as the devices at 95% of the
supply or more. The list was not read again after the en input, the
drawable trickle and the fast-settle timer were added to the start-up.

=============  ===============================================================
Block          Nodes at the full supply from a rail or from another node
=============  ===============================================================
trim_network   the pins trim4 to trim0, the inverter outputs in4_b to in0_b,
               the select lines sel4 to sel0 and sel4_b to sel0_b, the
               driver rail vdrv and the pull bias nbias
startup        sense, hold, kick, done, trickle1, base2, and at tt and
               fast_hot the diode node
=============  ===============================================================

The psr and startup benches print the largest voltages of any hv device, and
project rows hold them to 3.63 V, the 3.3 V thick-oxide rating plus 10%. The
following table lists them from the CI run of commit 5ad88ec. The psr
figures come from the settled operating point and the startup figures from
every time step of the power-up.

=========================  =========  ======  =====================  =====================
Bench                      Corner     Supply  Largest abs(VGS), V    Largest abs(VDS), V
=========================  =========  ======  =====================  =====================
psr                        tt         3.3 V   3.300                  3.300
psr                        slow_cold  2.7 V   2.700                  2.700
psr                        fast_hot   3.6 V   3.600                  3.600
startup, 10 us ramp        tt         3.3 V   3.312                  3.313
startup, 10 us ramp        slow_cold  2.7 V   2.719                  2.719
startup, 10 us ramp        fast_hot   3.6 V   3.602                  3.610
startup, 1 ms ramp         tt         3.3 V   3.300                  3.300
startup, 1 ms ramp         slow_cold  2.7 V   2.700                  2.700
startup, 1 ms ramp         fast_hot   3.6 V   3.600                  3.600
=========================  =========  ======  =====================  =====================

These stress figures cover the power-up and the working point only, with en
high. At each edge of en the trim network's pull bias nbias is driven below
vss, as the fall of off on en rising couples through the gate of XMBIAS1,
and its select lines that sit high (of sel4_b to sel0_b, as the code sets
them) are driven above vdd by the channel charge of their drivers XMCP4 to
XMCP0 on en falling. So hv devices of the trim network (XMBIAS1, XMBIAS3,
the select-line drivers and the tree switches) exceed 3.63 V for a short
time at every edge of en. No row bounds these voltages (signoff/pending,
en-edge-stress): the en_rise and en_pulse benches read the stress from nodes
resampled at their 1 us print step, which can step over a short excursion,
and no table here gives their figures. The part restarts and settles after
each edge, as the en_rise and en_pulse rows of section 3 show.

7. Layout
=========

The core (bandgap_core) is drawn, and the other four blocks exist as schematics
only, so the area of the whole macro is not known yet. The core measures
277.1 um by 146.2 um (40,506 um2), the bounding box of its GDS
(``make layout``), which equals the area figure of ``signoff run
signoff/core.toml`` in the CI run of commit 5ad88ec. In that run the core has
no DRC violation, and LVS matches its 401 devices and 8 ports to the
schematic. The extraction adds 1,795 fF of wiring capacitance. The project's
rule script for LU.b (N+ outside an n-well within 20 um of a contacted p+ tap
on vss) and for the spacing of wide lines is not judged by signoff, which voids
the runs of that bench because the script reads the GDS rather than a netlist.
tests/test_layout.py holds the drawn core to both instead, with
9.89 um against 20 um and no wide-line violation.

The bipolar array of Q1 and Q2 fills the left side in a common-centroid
arrangement with a ring of dummies. The mirror legs sit at the bottom right,
interdigitated in one n-well with their cascodes in a second row, the four
resistors above them in a common-centroid block of rppd strips, and the
cascode bias capacitor at the top right.

.. figure:: plots/layout.png
   :width: 100%

   Figure 2. The drawn core, bandgap_core, as ``make picture`` renders the GDS
   of layout/bandgap_core.py, unchanged since commit a86b3d6 (drawn layout).
   The title gives the extent of the GDS's bounding box.

8. Typical curves
=================

The curves are drawn by ``make datasheet`` from the folders of the runs named
in each caption. Every curve of this section comes from the CI run of commit
5ad88ec with the extracted core.

.. figure:: plots/vref_temperature.png
   :width: 100%

   Figure 3. Trimmed Vref from -40 to 125 C at the three corners, each of the
   30 mismatch samples at its own code (trim bench, CI run of commit 5ad88ec,
   extracted core).

.. figure:: plots/psr.png
   :width: 100%

   Figure 4. Supply rejection at vref over frequency (psr bench, CI run of
   commit 5ad88ec, extracted core).

.. figure:: plots/loop.png
   :width: 100%

   Figure 5. Return ratio of the loop broken at the gate line, with the output
   filter and the 2 pF load in place, by Tian's method (loop bench, CI run of
   commit 5ad88ec, extracted core).

.. figure:: plots/startup.png
   :width: 100%

   Figure 6. Power-up on the 10 us and the 1 ms supply ramp (startup bench, CI
   run of commit 5ad88ec, extracted core).

.. figure:: plots/trim_transfer.png
   :width: 100%

   Figure 7. Vref at each of the 32 codes at 27 C and 3.3 V (trimcode bench,
   CI run of commit 5ad88ec, extracted core).

.. figure:: plots/noise.png
   :width: 100%

   Figure 8. Output noise density at vref (noise bench, CI run of commit
   5ad88ec, extracted core).

9. Behavioural model
====================

The Verilog-A model (model/pentatrim.va) has the macro's pins, en among them,
and gives Vref from temperature, code and supply by the core equations, with
a first-order supply path. With en low it holds vref at vss. Its parameters
are fitted at each corner from block simulations at that corner, and the
model is then compared with the whole reference over 34 temperatures from
-40 to 125 C at code 16 with en high (design notes, section 8). The following
table gives the fitted parameters of the model bench in the CI run of commit
5ad88ec, with the extracted core.

========================  =====  ===========  ===========  ===========
Parameter                 Unit   tt           slow_cold    fast_hot
========================  =====  ===========  ===========  ===========
VG0                       V      0.97718      0.97759      0.97686
Vbe0 at 27 C              V      0.59103      0.59647      0.58769
eta                              4.414        4.390        4.431
n0                               0.87983      0.87984      0.87982
TNF                       1/K    1.652e-4     1.648e-4     1.655e-4
leak0                            5.12e-8      5.60e-8      4.63e-8
gain (R3/R1)                     1.15095      1.15095      1.15094
alpha at code 16                 9.5319       9.5319       9.5319
alpha_step per code              0.043277     0.043273     0.043281
step                      %      0.19653      0.19549      0.19718
psr_dc                    dB     -105.4       -101.3       -86.6
psr_band                  dB     -48.5        -48.6        -49.3
supply pole               kHz    7.59         7.27         7.18
Largest difference        mV     0.0936       0.0885       0.0980
========================  =====  ===========  ===========  ===========

VG0 and eta are effective values of the Vbe law at the core's current, not
the silicon band gap. leak0 is the collector to substrate leakage of the
units as a share of their current at 27 C, which bends dVbe above 100 C. The
fitted step lies within 0.6% of the design step of 0.1965% at every corner.
