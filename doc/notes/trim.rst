==========================================
pentatrim trim network and sign-off cost
==========================================

1. Design
=========

The trim divider spans dVbe from node z (bottom) to node x (top), and the
error amplifier holds y at the tap that the switch tree selects. Its Thevenin
resistance at the tap, alpha(1 - alpha)Rdiv, and the on resistance of the five
switches in series are seen by the amplifier with a noise gain near 12.6, so
they set the trim path's share of the output noise. The following table gives
the network before and after this work (``cells/trim_network.py``).

=============================  ===================  ===================
Quantity                       Commit 639bebd       Commit d70fda2
=============================  ===================  ===================
Rdiv                           400 kohm             200 kohm
Tap at 1.200 V, alpha          0.855                0.91
Divider at the tap             49.5 kohm            16.3 kohm
Switch                         0.3u/0.45u           2u/0.45u
Switch on resistance           5.7 to 7.0 kohm      0.86 to 0.99 kohm
Segment                        4u wide, 17.6u long  8u wide, 17.6u long
Divider current at 27 C        126 nA               235 nA
=============================  ===================  ===================

The switch resistance is that of one hv NMOS with its gate at the supply and
its source at the tap voltage of the corner (0.60 V at tt, 0.80 V at
slow_cold, 0.42 V at fast_hot), from single-device operating points. At the
crossings it lies between 0.69 kohm (ss, -40 C, 3.6 V) and 1.5 kohm (ss,
125 C, 2.7 V).

1.1 Divider resistance
----------------------

The divider passes dV/Rdiv of Q1's current to Q2, so the ratio of the two
collector currents, and with it dVbe, falls as Rdiv falls, and the tap that
gives 1.200 V moves up. The core equations of the tap generator give the
following taps, source resistances and Q1 currents.

===========  ==================  ===================  =================
Rdiv         alpha for 1.200 V   Divider at the tap   Q1 current, 27 C
===========  ==================  ===================  =================
400 kohm     0.855               49.5 kohm            1.553 uA
250 kohm     0.889               24.6 kohm            1.489 uA
200 kohm     0.912               16.0 kohm            1.450 uA
150 kohm     0.950               7.1 kohm             1.389 uA
100 kohm     1.028               out of reach         1.344 uA
===========  ==================  ===================  =================

At 100 kohm the reference reaches only 1.169 V with the tap at alpha 0.99. A
source resistance of about 20 kohm, divider and switches together, is reached
with 200 kohm. At 150 kohm the top tap would sit within 1% of x.

The segments are as long as an end unit, so the heads of the rppd take the
same share of every resistor and the steps do not follow the sheet
resistance corner. With 4u-wide segments (8.7u long) the equations give steps
0.16% larger at bcs and 0.14% smaller at wcs.

1.2 Tap placement
-----------------

SIMULATED_STEP_RATIO stays at 1.0028, because the trimcode bench at tt gives a
mean step of 0.19652% on the new network against 0.1960% from the equations.
ZERO_TC_ALPHA was placed first at 0.9090, the alpha that the equations give
for the zero-TC voltage of the old network. The zero_tc bench then put the
zero slope at code 14.64 (slopes -5.28 and +3.02 uV/K at codes 14 and 15), so
ZERO_TC_ALPHA became 0.9065, the alpha of code 14.64. After the move the slopes
are -4.18 and +4.11 uV/K at codes 15 and 16, a zero at code 15.50
(``signoff sim signoff/pentatrim.toml zero_tc --corner tt --schematic`` at
commit d70fda2, and the same on the extracted core at commit 0530fe9).

1.3 Power-down
--------------

While the part is disabled, off is at vdd and XMBIAS1 is cut, so the pin
pulls carry no current and an open pin floats. XMVIN then cuts the supply of
the five input inverters and XMIO0 to XMIO4 hold their outputs low, so every
driver rests with its select line high and no path from vdd conducts,
whatever level a pin takes.

2. Results
==========

Every figure of this section comes from ``signoff sim signoff/pentatrim.toml
BENCH --corner CORNER`` on the extracted core at commit 0530fe9, unless its
text says otherwise. Commit 6867468 adds the input stages of section 1.3. On
it the pins_open and pin_levels benches were run again at every corner, and
trimcode, psr and idd at tt, which gave the same figures as before. The
startup bench at tt settles in 44.7 us on it (10 us ramp).

2.1 Noise
---------

The noise_shares bench sums each device's output noise power from 1 Hz to
10 MHz (fast_hot, schematic). The following table gives the shares of the
main groups before (commit 639bebd) and after (commit 0530fe9).

===========================  ============  ============
Group                        Before        After
===========================  ============  ============
Total, 1 Hz to 10 MHz        193.2 uVrms   165.6 uVrms
Trim path                    41.3%         16.8%
Divider                      24.8%         13.2%
Five on switches             16.5%         3.7%
Amplifier                    27.0%         38.4%
Input pair                   19.3%         27.3%
Folding sinks                6.4%          9.1%
Core                         31.5%         44.5%
Mirror legs M1 to M4         15.0%         21.2%
M2 alone                     9.3%          13.1%
R2                           9.5%          13.5%
Bipolars                     4.1%          5.8%
===========================  ============  ============

The trim path's noise power falls from 15,400 to 4,600 uV^2. The amplifier
and core carry about 4% more power than before, because dVbe is smaller and
the gain from the amplifier input to vref rises. The noise bench gives
149.7 uVrms at tt, 137.2 at slow_cold and 165.7 at fast_hot against the limit
of 125, so the row stays missed (section 5.1).

2.2 Steps and span
------------------

The trimcode bench reads Vref at the 32 codes at 27 C and 3.3 V. The
following table gives its figures on the new network. The rows ask for a span
of at least 6.0% and steps of at most 0.200%.

==========  ============  =============  =============
Corner      Span          Largest step   Smallest step
==========  ============  =============  =============
tt          6.0923%       0.19655%       0.19650%
slow_cold   6.0601%       0.19552%       0.19546%
fast_hot    6.1126%       0.19721%       0.19716%
==========  ============  =============  =============

2.3 Supply rejection and pins
-----------------------------

The following table gives the psr, pin_levels and pins_open figures, the pin
rows from commit 6867468.

===============================  =========  =========  =========  ===========
Figure                           tt         slow_cold  fast_hot   Limit
===============================  =========  =========  =========  ===========
psr_dc_db                        -135.0     -100.6     -74.9      -55
psr_band_db                      -43.7      -43.8      -44.7      -25 (-30)
pin_levels shift_pct             1.2e-8     1.4e-7     1.4e-8     0.02
pins_open code                   17         17         17         16 or 17
pins_open select margin          99.1%      98.0%      86.9%
pins_open idd_ua                 28.03      25.01      30.73      40
===============================  =========  =========  =========  ===========

At the four crossings (commit 6867468, extracted) psr_band_db lies between
-42.7 dB (ss, -40 C, 3.6 V) and -46.5 dB (ss, 125 C, 2.7 V), psr_dc_db at or
below -87.9 dB, and pins_open reads code 16 or 17 with a select margin of at
least 81.4% and at most 30.6 uA.

The supply rejection in band was -51.6 dB at worst in the CI run of commit
40fada9. Its worst point now lies near 25 kHz at every corner, just below the
40 kHz pole of vdrv's filter, where the ripple on vdrv reaches the switch
gates almost whole. The on switches of every level couple it into the
divider taps through their channel charge, 31 gates of 2u against 0.3u
before, on a divider half as large, so the coupling rises by about 8 dB.

2.4 Start-up and supply current
-------------------------------

The divider now passes 235 nA from x to z at 27 C, so Q1 and the start-up's
sensor carry less. At slow_cold the startup bench settles in 35.3 us (10 us
ramp) and startup_off in 32.3 us, and the idd bench gives 26.52 uA at tt.

The sensor XQS is a unit on Q1's base and emitter, so it can carry Q1's
current over 24, and the lower divider resistance takes some of Q1's current.
Its margin over the pull-ups was read only from a copy of the cells with
current probes, outside the project, so no figure is given here; the
start-up rows cover the release at every corner.

2.5 Code change
---------------

A code change draws the charge of the new gates from vdrv, and the gates push
current into the divider while vdrv recovers. In the trimcode bench each code
is entered by one pin. The following table gives the time after each change
until Vref stays within 10 uV and within 1 uV of its value at the end of the
hold, the worst of the 31 changes, from the trimcode runs of commit d70fda2
on the schematic.

==========  ==========  ==========
Corner      10 uV       1 uV
==========  ==========  ==========
tt          44.7 us     58.3 us
slow_cold   47.8 us     62.4 us
fast_hot    43.3 us     53.3 us
==========  ==========  ==========

The old network took 48.3 and 62.3 us at slow_cold (extracted).

2.6 Power-down
--------------

The network's share of the current drawn with en low is part of the en_off
bench's figure (design notes, section 9).

3. Trimcode bench
=================

The bench powers the part up at code 0 and then steps the pins through the
Gray code, one pin a change, holding each code for 100 us, in one transient on
KLU. measure trimcode reads Vref over the last 20 us of each hold, reads the
code from the five select lines against vdd/2, and sorts the readings by it.
A hold whose code repeats or is missing, or whose select lines sit more than
10% of the supply from a rail, fails the run.

Before, the bench read the 32 codes from operating points started from the
nodesets of a power-up at code 16, each past gmin stepping. On the old
network at tt (extracted) that took 14.0 minutes with three other workers on
the machine, and the CI run of commit 40fada9 took 29.4 minutes at slow_cold.
The new bench takes 73 to 78 s at every corner. The following table compares
the two methods on the old network at tt.

=========================================  ==============  =============
Figure                                     Schematic       Extracted
=========================================  ==============  =============
Largest difference at one code             0.14 uV         1.65 uV
Largest difference of one step             1.0e-4 step     7.7e-4 step
Residual from a cubic, operating points    0.19 uVrms      0.41 uVrms
Residual from a cubic, transient           0.19 uVrms      0.19 uVrms
=========================================  ==============  =============

On the schematic the two agree within 1e-4 of a step. On the extracted core
the operating points scatter by up to 1.6 uV about a smooth curve, while the
transient keeps the 0.19 uVrms that the rounded segment lengths give on both,
so the difference there is the scatter of the operating points. The span
agrees within 0.0001% in both, and the largest step read by the operating
points (0.19668%) exceeds the transient's (0.19654%) by that scatter. The
schematic operating points are those of the Gray-code DC sweep of section
5.2, which landed every code from the nodesets of code 0.

4. Trim bench
=============

Each reading is a power-up transient at the code, as before, now 160 us long
on KLU and read over 140 to 160 us. The power-up of the nominal part settles
within 0.14 uV by 120 to 140 us at slow_cold and within 0.005 uV by 140 to
160 us at every corner.

The readings after the first go on through the seven supply levels of the
supply sweep (2.7 to 3.6 V in 0.15 V), each held for 90 us and read over its
last 10 us, because the second reading is the final one in most parts. A step
of 0.15 V moves Vref by about 0.5 mV, which decays with a time constant near
7.5 us. A part whose final code has no such reading gets one more.

The part is then powered up at 125 C and the corner's supply, and its final
state sets the nodesets of one DC sweep from 125 C down to -40 C in 11 C
steps, the 16 temperatures of the two legs before. The bench fails when the
sweep at 27 C and the supply levels at the corner's supply differ by more
than 1 mV, which only a jump to another state gives.

The bench of commit d70fda2 and that of commit cd2d5c3 were run on mismatch
samples 1 and 2 at each corner (``--samples 2``, extracted). The following
table gives the largest differences.

=====================================  =============
Figure                                 Difference
=====================================  =============
Each reading                           0.013 uV
Each supply level against the sweep    0.49 uV
Each temperature against the legs      0.093 uV
Trimmed error                          4.3e-6 %
Trimmed TC                             0.00046 ppm/C
Codes and readings counts              equal
=====================================  =============

The largest supply difference is the 2.7 V level at slow_cold, which follows
the step of 0.6 V from the reading. The following table gives the wall time of
the two parts of each run, with three other workers on the machine.

==========  ==============  ==============
Corner      Commit d70fda2  Commit cd2d5c3
==========  ==============  ==============
tt          296 s           204 s
slow_cold   190 s           204 s
fast_hot    325 s           188 s
==========  ==============  ==============

At slow_cold the old bench's operating points took about 18 s each, so the
power-up at 125 C and the supply holds cost more there than the operating
point they replace.

5. Failures and attempts
========================

5.1 Noise row
-------------

The noise row asks for at most 125 uVrms at every corner. The new network
gives 149.7, 137.2 and 165.7 uVrms at tt, slow_cold and fast_hot (noise
bench, extracted, commit 0530fe9), against 193 at fast_hot before. The trim
path now carries 16.8% of the power at fast_hot. The rest is the amplifier's
input pair (27.3%) and folding sinks (9.1%), the mirror legs (21.2%) and R2
(13.5%), which belong to the error amplifier and the core. A divider of
150 kohm would bring the divider's share from 13.2 to about 6%, or the total
from 165.6 to about 160 uVrms, with its top tap within 1% of x, so it was not
taken.

5.2 DC sweep of the code
------------------------

A DC sweep of an index source that drove the pins in Gray-code order through
behavioural sources was tried first (trimcode, tt, schematic). Newton failed
at every change of code, because three high-gain inverters lie between a pin
and the switch gates, and each point fell back to gmin stepping. The sweep
then took 1.9 minutes on the schematic and about 30 s a point on the extracted
core, no faster than the operating points. Without nodesets, gmin stepping
landed in wrong states (1.37 and 1.46 V). Pin steps of 6.6 mV through the
inverters' threshold, and a repeated point before each change, failed in the
same way, the latter with one code in a wrong state (0.715 V). The transient
of section 3 replaced it.

5.3 DC sweeps after a transient
-------------------------------

A DC sweep started after a power-up transient in the same ngspice run lands
in wrong states (1.46 to 1.58 V at tt, schematic), whether or not the
transient used uic, although an operating point in the same place is right.
The temperature sweep of the trim bench therefore has its own deck with
nodesets.

5.4 Operating points of the sweeps
----------------------------------

The old bench's three operating points (the supply sweep at 27 C and the two
temperature legs from 26 C) took 30 to 35 s each at tt on the extracted core.
The following were tried on the nominal part at tt (extracted) before the
scheme of section 4.

* KLU halves the matrix load time of one operating point (31 to 16 s), but in
  the whole bench it met singular matrices at x, z and vdrv, and one
  operating point failed gmin stepping, true gmin stepping and source
  stepping, so the sweep stays on the default solver.
* A nested DC sweep of the supply inside the temperature, so that one
  operating point covers the supply sweep and a temperature leg, failed
  continuation at every return of the supply from 3.6 to 2.7 V and took
  9 minutes. With the supply driven in a triangle from a second source, so
  that it returns to where it started, continuation still failed at 9 of 10
  temperature steps (652 s).
* The transient operating point of ngspice (optran) stopped with a timestep
  too small.
* itl2 of 10, 20 and 30, gminfactor of 30 and 100, and reltol of 1e-3 changed
  the number of iterations but not the time, or made it worse.

5.5 Open pins while disabled
----------------------------

With the first input stages, an open pin of a disabled part floated and its
inverter conducted. The input stages of section 1.3 cut the inverters' supply
while disabled, and the en_off bench holds the whole macro's current with en
low (design notes, section 9).

6. Cost of sign-off
===================

The following table gives the run time of the trim benches on the extracted
core, with three other workers on the machine. A trim part is the mean of the
two parts of section 4.

=================================  =========  ===========  =========
Bench                              tt         slow_cold    fast_hot
=================================  =========  ===========  =========
trimcode, commit 0530fe9           76 s       73 s         78 s
trim, one part, commit d70fda2     148 s      95 s         163 s
trim, one part, commit cd2d5c3     102 s      102 s        94 s
=================================  =========  ===========  =========

Over the 30 samples of each corner the trim bench takes about 149 CPU-minutes
under that load, against about 203 before, and the three trimcode runs take
3.8 CPU-minutes, against 29.4 minutes for the slow_cold run alone before. The
whole CI run was not made, so its time on 8 cores is not known here.
