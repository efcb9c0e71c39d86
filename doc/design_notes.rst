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
