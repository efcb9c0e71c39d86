.. ============================================================================
.. design_notes.rst   sizing figures and design failures of pentatrim
.. ============================================================================

======================
pentatrim design notes
======================

1. Unit device and zero-TC voltage
==================================

The resistors were sized from the device bench (benches/device_vbe.sp), which
sweeps a unit npn13G2 from -40 to 125 C at the two current densities of the
core: 2 uA over 24 units (83.3 nA) for Q1 and 2 uA over 192 units (10.4 nA) for
Q2. The figures below are schematic results of
``signoff sim signoff/pentatrim.toml device_vbe --corner NAME``.

========================  ========  =========  =========
Figure                    tt        slow_cold  fast_hot
========================  ========  =========  =========
Vbe of a Q1 unit, 27 C    0.5996 V  0.6075 V   0.5935 V
Vbe slope, 27 C           -1.638    -1.611     -1.659    mV/K
dVbe (1:8), 27 C          55.03 mV  55.04 mV   55.03 mV
dVbe slope                192.7     192.8      192.7     uV/K
Gain on dVbe, box         8.48      8.34       8.59
Zero-TC voltage, 27 C     1.0664 V  1.0665 V   1.0663 V
Curvature, box            1.38 mV   1.41 mV    1.37 mV
========================  ========  =========  =========

The zero-TC voltage is 1.066 V at every hbt corner, so the core scales it by
R3/R1 rather than stacking voltages. The CTAT current Vbe/R1 and the PTAT
current alpha*dVbe/R2 must stand in the ratio 0.600 to 0.467 V.

2. Core sizing
==============

The resistors are strings of one rppd unit (w = 1 um, l = 19.4 um, 5.05 kohm at
typical sheet resistance), so their ratios hold over the resistor corners. The
following table lists the result.

==========  =====  =========  ==============================================
Resistor    Units  kohm       Set by
==========  =====  =========  ==============================================
R1a, R1b    53     268        CTAT current 2.2 uA at 0.59 V
R2          5      25.3       PTAT current near 1.7 uA at alpha = 0.852
R3          61     310        1.2 V from 3.9 uA, R3/R1 = 61/53
==========  =====  =========  ==============================================

R2 sets where the tap sits. An offset between the amplifier inputs adds to the
PTAT voltage across R2, so it reaches vbg with a gain near R3/R2. The first
cut had R1, R2 and R3 of 48, 3 and 55 units, a tap at alpha = 0.58 and a gain
of 20.6 in simulation. With 5 units the tap moves to alpha = 0.85 and the gain
falls to 13.9, which also lowers the divider's source resistance at the
amplifier input from 97 to 51 kohm. R3/R1 then places the zero temperature
slope. With 61/53 the untrimmed part at tt has its zero slope at code 15.50
and 1.2002 V (section 5.2). At tt the legs carry 3.9 uA each, the mirror
devices sit at a VSD of 0.57 V and the gate line at vdd - 1.12 V.

3. Design failures
==================

3.1 Mirror legs in triode
-------------------------

The first cascode bias diode (2u/9u) left 0.29 V across each mirror device at
tt, below its saturation voltage, because the cascodes ran at a VSG of 0.98 V
rather than the 0.85 V assumed. The diode was narrowed to 1u/9u, which gives
0.45 V at tt and 0.38 V at slow_cold.

3.2 Start-up pull-up stalled by body effect
-------------------------------------------

A pull-up of ten series hv PMOS devices with their wells on vdd stalled near
1 V on the sense node, short of the release inverter's threshold, because the
lower devices lost their overdrive to body effect. Tying each well to its own
source removed the stall.

3.3 Start-up pull-up too slow
-----------------------------

The same stack then took about 50 us to lift the sense node after the supply
ramp, because a 10 nA device must charge its own 2 pF channel. The pull-up is
now a 1:30 mirror of a 75 to 300 nA trickle set by a long NMOS with its gate on
vdd, and the start-up releases within 3 us of the ramp's end at tt.

3.4 Inner nodes of a long NMOS stack jump to 10 V
-------------------------------------------------

The trickle was first set by four series hv NMOS of 0.3u/150u. In the startup
bench with the 10 us ramp their inner nodes reached 10 V for single time
steps, which the stress figure reported as a VGS of 8.8 V. A single device of
the same total length (0.3u/600u) shows no such step and sets the same
current, so the trickle is now one device.

3.5 Trim code chosen one code off
---------------------------------

The trim procedure first took the code as 16 - round((V16/1.2 - 1)/step). This
first-order form differs from the exact 16 + round((1.2/V16 - 1)/step) by the
square of the error, enough near the ends of the range to choose a code that is
within half a step but not the nearest. A pytest case with a part 2.21% low
showed it. The procedure now uses the exact form, since the step is a share of
the mid-code reading.

3.6 Error amplifier noise, headroom and margin
----------------------------------------------

The amplifier went through these failures on its own benches
(benches/error_amp_open.sp and benches/error_amp_loop.sp, schematic).

* A 60u/14u input pair in strong inversion (gm 22 uS) gave 5.4 uVrms of input
  noise from 1 Hz to 30 kHz. The pair is now 400u/3.5u at a gm/Id near 20, and
  more of the current goes to the tail, for 4.6 uVrms at tt.
* One vcn diode left the pair 0.045 V of margin at fast_hot. Two stacked
  diodes give a fold level that falls with temperature and 0.15 V of margin.
* Sharing the vcp branch with the tail bias put XMP4 0.02 V out of
  saturation at fast_hot. XMP8's well moved to vdd and it was widened to 6u,
  for 0.35 to 0.67 V of margin.
* With Cc of 9.6 pF the loop had 55 degrees at slow_cold, because the pair's
  4 pF of gate capacitance on the 97 kohm tap adds lag. Cc is now 33.8 pF, for
  76 degrees or more.
* A supply rejection peak of -19 dB near 0.7 MHz at ff, -40 C, 3.6 V came from
  the tail's VSG following the ripple. Capacitors from vbp and vcp to vdd
  remove it.

3.7 Trim switch gates couple the supply into the divider
--------------------------------------------------------

With the select inverters on vdd, the 15 fF of on-switch gate capacitance
coupled the supply into the divider and the reference gave -8 dB of supply
rejection near 3 MHz (core with an ideal amplifier). The switch drivers now run
from vdrv, a rail filtered by 2 Mohm and 2 pF. A 16 Mohm filter left a 4% step
error 50 us after a code change, because the gates recharge from vdrv, so the
filter is 2 Mohm.

3.8 Other trim network failures
-------------------------------

* Short-channel drivers drew 7 uA at fast_hot with one pin at mid-supply
  through 1 Mohm. Long NMOS in the drivers bring it to 2.35 uA.
* An always-on hv device alone pulls microamps, so the pin pulls are mirrored
  from a 0.15 uA bias.
* The step calibration constant of the tap generator was first taken from a
  core with an ideal amplifier (steps 0.33% below the equations). In the whole
  reference the steps came out 0.6% above target, with 0.1989% at fast_hot, so
  the constant was taken again from the trimcode bench (0.28% above the
  equations). The steps are now 0.1965% at tt, 0.1953% at slow_cold and
  0.1973% at fast_hot (trimcode bench, schematic).

3.9 Operating point in a wrong state
------------------------------------

A plain operating point of the whole reference failed gmin stepping at
slow_cold with singular matrices at nodes held only by off switches, and
source stepping then converged with Vref at 1.50 V and the amplifier
saturated. Two changes fixed it: a shunt of 1e14 ohm on every node
(rshunt, at most 36 fA a node), and, in every AC bench, a power-up transient
whose last point becomes the nodesets (benches/common/settle.sp). The decks
also stop with an error when the operating point's Vref is more than 3% from
1.200 V.

3.10 Trim steps read from a transient
-------------------------------------

The first trimcode bench stepped the code every 50 us in one transient. After
a code change Vref still moved by about 7 uV in 5 us at 45 us, and the steps
alternated by up to 0.6% with the pattern of bits that changed. The bench now
reads each code from an operating point started from the powered-up state,
which gives steps uniform within 0.0001%. The transient at slow_cold also
stopped with a timestep too small in a Q1 unit.

3.11 Trim bench run time
------------------------

The trim bench first took 66 s a part, 44 s of it in the DC sweeps. Each
operating point spent most of its time in ngspice's first plain Newton
attempt, which fails after its full count of iterations before gmin stepping
converges. The sweeps now skip it (noopiter), the temperature sweep is one
pass from 125 C to -40 C in 11 C steps, and every reading is a power-up
transient (9 s) rather than an operating point from nodesets (11 s). A part now
takes about 40 s, so the 90 parts take about 60 CPU minutes.

3.12 Start-up overshoot
-----------------------

The first start-up pulled the gate line to vss through a 10 uA device until
the bipolars conducted. The legs settle at or above the pull-down current, so
vbg headed for 10 uA into R3 (2.8 V) and was clipped only by the supply. On
the schematic the first cut peaked at 1.9 V at tt on the 10 us ramp, 2.1 to
2.7 V at slow_cold and at ss, -40 C, 3.6 V, 2.3 V on the 1 ms ramp at
slow_cold, 3.4 V from the held-off state and 2.4 V after a 3.3 to 1.5 to
3.3 V dip.

The hold now sets VSG rather than a current. Four diode-connected copies of a
leg device sink a hold current of a unit Vbe over 9 rppd units, about 1.5 times
the CTAT share of a leg, and a transmission gate ties the gate line to them
while the start-up holds. Every leg then carries the hold current however long
the hold lasts. Below about 2 V the amplifier drives the gate line to vss, so
a follower keeps the gate line above a copy of the folding level plus about
0.15 V until the amplifier regulates. The project rows startup_peak,
startup_off_peak and startup_dip_peak (at most 1.32 V) and startup_dip (at most
100 us after the supply returns) came in with this change. The following table
gives the figures on the schematic (``signoff sim signoff/pentatrim.toml BENCH
--corner NAME --schematic``, commit of this change).

============  ===========  ===========  ===========
Figure        tt           slow_cold    fast_hot
============  ===========  ===========  ===========
startup       40.4 us      40.3 us      49.9 us
peak Vref     1.2015 V     1.2655 V     1.1964 V
startup_off   41.3 us      24.7 us      77.0 us
peak Vref     1.2014 V     1.2085 V     1.1963 V
dip to 1.5 V  24.9 us      26.2 us      13.0 us
dip to 0.8 V  27.7 us      26.8 us      30.6 us
============  ===========  ===========  ===========

After either dip Vref never rises above its final value at these corners.
The start-up with mismatch and at the crossings is in section 7.

3.13 Held-off start at fast_hot
-------------------------------

With the new start-up, the startup_off bench took 143 us at fast_hot against
the 100 us of startup_from_off. The bench started with uic, every node not
held at 0 V. That put the tail bias vbp at vss with its MIM charged to the
full supply, so the tail source ran fully on from the first step, lifted the
pair's tail and folding nodes to 3.5 V and cut off the NMOS cascodes. The
folding nodes then drained only by the 0.6 uA that the sinks carry above the
tail current, and Vref sat near 0.70 V for about 90 us. No supply history
leaves vbp at vss while the supply is up, because its MIM returns to vdd.

The bench now solves the operating point with the gate line, the cascode
bias and the start-up nodes held and lets them go at the first step, so every
other node starts where leakage leaves it with no current. The tail and
folding nodes still start near 3.4 V, and the held-off start at fast_hot takes
77 us, most of it in draining them. A faster recovery would need a larger
sink excess, which costs the amplifier's offset, so it was left as is.

4. Noise
========

The stretch row of 125 uVrms is not met: the noise bench gives 266 uVrms from
1 Hz to 5 MHz at tt (schematic). At 10 kHz the output density is about
1.2 uV/sqrt(Hz), flat to the 30 kHz pole of the output filter, and the
contributions in power are roughly: the tap divider's thermal noise (its
97 kohm source resistance seen by the amplifier, gain 12.6) and the five on
switches of the tree, together near 58%; the amplifier's input pair 17% and
folding sinks 5%; the mirror legs about 10%; and R2 about 5%. A lower divider
resistance costs supply current and a wider switch only part of it, so the
row stays open.

5. Layout of the core
=====================

The core is drawn by layout/bandgap_core.py, a klayout.db script that writes
build/gds/bandgap_core.gds (``make layout``). The bipolars are the kit's fixed
npn13G2 cell, abutted at its 6.7 um by 7.11 um pitch. The MOS devices, the
rppd units and the MIM are the kit's PCells, one finger or unit an instance.
The picture below is made by ``make picture``.

.. image:: bandgap_core.png
   :width: 100%

5.1 Floorplan
-------------

The block measures 277.1 um by 146.2 um (40,506 um2, the area figure of
``signoff run signoff/core.toml``). The bipolar array fills the left side and
sets the height. The mirror rows sit at the bottom right, with the resistor
block above them and the MIM at the top right. The following table lists the
parts.

==================  ===================================  =====================================================
Part                Place                                Arrangement
==================  ===================================  =====================================================
Q1, Q2              left, 93.8 x 142.2 um                14 x 20 cells: 12 x 18 active sites and a ring of
                                                         dummies with emitter, base and collector on vss
M1 to M5            bottom right, lower row, 144 um      19 fingers of 7u/20u: dummy, ABCD DCBA, M5,
                                                         ABCD DCBA, dummy, one gate band, one n-well on vdd
MC1 to MC4          bottom right, upper row              3.5u/2u fingers above their mirror fingers, the
                                                         place above M5 left empty, dummies at the ends
XMB                 right end of the n-well              1u/14u diode from vdd
XMN5, XMN6          right of the n-well                  2u/8u on one gate band, ptap beside them
R1a, R1b, R2, R3    above the mirrors, 117 x 63 um       two rows of 88 rppd strips (1u x 19.4u) at 1.3 um
                                                         pitch, a dummy at each end of each row
XCB                 top right                            20 x 20 um MIM, Metal5 plate on vcas
==================  ===================================  =====================================================

Each mirror leg (28u/20u) is four fingers of 7u, as wide as M5, so that every
finger of the row is alike. The schematic's two fingers of 14u a leg match the
four drawn fingers in LVS, which merges parallel devices.

Q1 takes the centre site of every 3 x 3 block of the active sites (columns 1,
4, 7, 10 and rows 1, 4, ... 16), so its 24 units are spread evenly and their
centroid is the centre of the array in both axes.

Each resistor is point-symmetric about the centre of the resistor block: the
strip in row 0, column i has its partner in row 1, column 85 - i. R1a, R1b and
R3 share the columns of row 0 in the ratio of their counts, and R2 takes the
columns next to the centre. All four counts are odd, so one unit of each is
left without a partner. These four fill the two centre columns. The centroids
of R1a, R1b and R3 lie within 0.01 column and 0.01 row of the block centre,
that of R2 within 0.1 column and 0.1 row. Each string runs along row 0 and
back along row 1, its links alternating between the heads on Metal2 tracks of
its own, and it crosses between the rows on a track of the middle channel.

The emitters run on Metal2 columns to vss bars over the substrate ring. Each
unit joins base and collector on Metal1 and lands on an x or a z row on
Metal3, and the rows end on Metal5 buses at the right of the array. A channel
of Metal4 lines (vss, x, y, z, vbg) runs between the mirror rows and the
resistor block. Every vertical connection into it is Metal3, except the two
Metal5 buses, which pass over it.

5.2 Substrate ties and rails
----------------------------

The fixed npn13G2 cell carries a p+ ring with no contact. The script puts a
column of contacts on both sides of every cell's ring and straps the abutted
rings on Metal1 along each column boundary, so every unit sits inside
contacted vss ties. A contacted ptap ring 1.2 um wide surrounds the array, and
the bias NMOS have a ptap bus beside them, joined to the ring by a Metal2 strip
along the bottom edge. Every N+ area outside the n-well is meant to lie within
20 um of a contacted p+ tap on vss (LU.b).

No rail is wider than 10 um except the MIM plates, so the 0.6 um spacing of
wide lines does not arise, and TopMetal2 is not used. The project's rule
script (layout/rules.py) counts only contacted p+ taps on vss as ties, because
the kit's deck also counts the cell's uncontacted ring. On the drawn core it
gives 9.89 um as the largest distance from an N+ area outside the n-well to
such a tie, and no wide-line spacing violation (tests/test_layout.py, which
builds the GDS and runs the script).

5.3 DRC and LVS failures
------------------------

These failures were met while the layout was drawn, in ``signoff extract
signoff/core.toml bandgap_core`` and the kit's KLayout deck.

* x, y and vbg were shorted in the first floorplan (below). The drops from
  the cascode outputs snapped to the half pitch of the resistor strips with
  Python's round, which rounds halves to even, so two drops fell on one x,
  and the x bus of the array sat on the riser of an R2 strip. The snap was
  made to floor and the buses to snap as well. The present floorplan keeps
  the drops and buses away from the resistor risers.
* LVS counted 12 PMOS against 10. The dummy fingers shared the gate band, so
  with the gate on another net than their source and drain they were kept as
  devices. Each dummy now has its own poly tied with source and drain to the
  vdd bus, and the band of the real fingers is contacted in every gap between
  them (0.6 um, 0.22 um from contact to Activ).
* The source of XMB and the drain of XMN6 were open, because the well-tie bus
  and the vcas line ended short of them. Both were extended.
* M1.b: the band contact pads came 0.16 um from the vdd bus. The pads are now
  inset 0.3 um from the band edge.
* Pin.f: the gate label's pin box stood 0.02 um past the end of its Metal2
  line. Labels are placed inside their lines.
* TGO.e: the ThickGateOx of the bias NMOS came 0.5 um from that of the n-well.
  One ThickGateOx area now covers both.
* M2.c1: the band taps of XMB and the NMOS carried a Via1 with no Metal2 above
  it. Taps without a Metal2 line have no via.
* The first floorplan put the resistors in one row of 156 strips, 203 um long,
  below the whole block (38,998 um2 at the first sizes). The two-row block
  above the mirrors took 19% less area at those sizes and shortens the span
  over which the resistor ratios must hold.
* A trial of the script with cascode fingers narrower than the mirror
  fingers, as the final sizes have them (3.5u against 7u), failed three ways.
  The cascode dummies took their poly tab from the mirror width (Gat.b, and a
  floating dummy gate in LVS), the pSD of neighbouring fingers left 0.3 um
  gaps (pSD.b), and the vdd strap of the MIM came 0.41 um from its top plate
  (TM1.b). Each dummy now follows its own row's width, one pSD area covers
  each row, and the strap keeps 3 um from the MIM.
* With all four resistor counts odd, both rows ended a string in one column
  and their risers came 0.2 um apart (M3.b). The risers are now 0.3 um wide.
* M2.b: the vss strip along the bottom edge passed 0.1 um from the via stack
  of the NMOS tie. The strip now covers the stack. Note that LVS cannot see a
  break in this vss path, because the substrate joins every tie, so the metal
  connection of the ties was traced separately in KLayout.

5.4 Extraction
--------------

The extraction adds 1,795 fF of wiring capacitance in all (``signoff run
signoff/core.toml``, extracted layout, capacitance only). The following table
gives the nets with the largest totals, each summed over its couplings from
build/extracted/bandgap_core.spice.

=======  ===========  =================================================
Net      Wiring, fF   Main part
=======  ===========  =================================================
z        430          Metal3 rows over the array, 111 fF of it to x
x        258          Metal3 rows over the array
gate     247          Metal2 line over the 144 um mirror band
vcas     68           Metal2 lines over the cascode band and to the MIM
y        44           channel line and R1b, R2 risers
vbg      34           channel line and R3 riser
ibias    20           Metal2 output line
=======  ===========  =================================================

This is far below the 4 pF that the input pair and Cc place on y and the
gate line, so the loop and start-up figures hardly move.

5.5 Extracted core in the reference
-----------------------------------

signoff rebuilds each extracted npn13G2 with nx alone, so the kit's default
self-heating (selft=1) returns on every unit and dummy. The benches most
likely to stall on it were run on the core as signoff builds it, with
``signoff sim signoff/pentatrim.toml BENCH --corner CORNER`` (extracted core,
the other blocks schematic), and on the schematic with ``--schematic`` (no
wire loads). None stalled, so the project signs off on signoff's own
netlist. The following table compares the two.

=========================  ==========  ===================  ===================
Bench, corner              Figure      Extracted core       Schematic
=========================  ==========  ===================  ===================
vref, tt                   Vref        1.2014 V (0.113%)    1.2014 V (0.114%)
vref, tt                   supply      26.48 uA             26.49 uA
vref, slow_cold            error       0.387%               0.387%
vref, fast_hot             error       0.309%               0.308%
startup, slow_cold         settling    53.3 us              53.1 us
startup_off, slow_cold     settling    48.5 us              48.3 us
psr, tt                    DC          -120.3 dB            -121.2 dB
psr, tt                    band        -53.9 dB             -54.5 dB
loop, tt                   margin      70.93 deg            70.94 deg
trim, slow_cold, nominal   error, TC   0.046%, 7.81 ppm/C   0.046%, 7.81 ppm/C
=========================  ==========  ===================  ===================

The startup figure is the 10 us ramp, and the trim figure is one part without
mismatch (``--samples 0``). The locked row core_vref of signoff/core.toml
gives 0.113 to 0.387% with the extracted core, the worst at slow_cold.

The extracted core is slower to simulate, because of its 1,647 coupling
capacitors and the 64 dummy bipolars. The following table gives the wall time
of the same single runs on one core.

=========================  ==============  ==============  =====================
Bench, corner              Extracted core  Schematic       Extracted, selft=0
=========================  ==============  ==============  =====================
vref, tt                   20 s            11 s
loop, tt                   88 s            14 s            84 s
psr, tt                    77 s            16 s
startup, slow_cold         115 s           83 s
trim, slow_cold, one part  104 s           44 s            80 s
=========================  ==============  ==============  =====================

The last column comes from a copy of the project outside the repository, with
selft=0 added by hand to every npn13G2 line of the extracted netlist and set
as its extracted key. Its figures equal those of the default netlist (trimmed
error 0.046%, 7.81 ppm/C). At 104 s a part, the trim bench over its 90 parts
needs about 160 CPU minutes on the extracted core, against about 65 on the
schematic.
