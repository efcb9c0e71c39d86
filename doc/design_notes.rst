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
and 1.2002 V (section 6). At tt the legs carry 3.9 uA each, the mirror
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

3.14 Transients stalled on "timestep too small"
-----------------------------------------------

The first 300-sample trim run on the cured design lost 31 of its 300 parts
to "timestep too small" in a Q1 unit, 10 to 25 us into a power-up read at
27 C and 3.3 V. In sample 30, read back from its waveforms, the start-up had
let go by about 20 us (sense low, hold and done high), and the stall came
during the error amplifier's recovery: its load node slewed from 1.9 to
3.08 V at about 1.5 V/us while the gate line stayed at 2.228 V and y sat
20 mV below x. No fault of the circuit was seen there. All 31 decks ran to
the end with ``.option trtol=1`` (Vref 1.186 to 1.218 V). The trim bench then
ran a stalled power-up once more with trtol=1 and counted it in its figure
``retries`` (trim/bench.py): in the run of section 6.2, 30 parts retried one
power-up and one part two, and every retry ran to the end. The start-up over
mismatch (section 7) stalled in 4 of 240 sample runs, three in a Q1 unit and
one at the pin node trim4, and each deck ran to the end with trtol=1 added
to it, outside signoff.

The CI run of commit aa2e257 then stalled without mismatch: the vref bench
at fast_hot on the extracted core, in signoff/core.toml (core_vref) and in
signoff/pentatrim.toml alike, stopped at 10.47 us in a Q1 unit, just after
the 10 us supply ramp, with the core still at zero current and the start-up
about to kick. It stalled as well with selft=0 added to every npn13G2 of the
extracted netlist (then in a Q2 unit), so the self-heating that signoff's
netlist restores (section 5.5) is not the cause. The same deck ran to the
end with any one of trtol=1, trtol=3, gmin=1e-11, abstol=1e-13 or
chgtol=1e-16 added, and stalled with xmu=0.4: the stall sits on a knife edge
of the step control, not in the circuit.

Both configurations now set trtol=1 for every simulation, which let each of
the 36 stalled decks above run to the end; it costs a power-up read about 40
to 60% more time. The trim bench runs a power-up that stalls all the same
once more at ngspice's default trtol of 7, so that the steps fall
elsewhere, and still counts it in ``retries``. The runs of sections 6 and 7
predate this setting and ran at the default trtol.

3.15 Temperature sweep in the zero-current state
------------------------------------------------

The lot run of commit 82c1bf8 (trim bench, 300 mismatch samples at tt,
extracted core, section 6.4) lost samples 271 and 280 in the sweeps of the
trimmed part, on "gmin stepping failed". The temperature sweep began at
125 C from the nodesets of the 27 C state. At 125 C gmin and source stepping
failed, and ngspice's transient operating point settled in the zero-current
state (Vref 40 uV). The sweep then went on from there through points that
are no state of the part (2.8 V at 114 C in sample 271, 3.1 V at -40 C in
sample 280). The trim bench had refused both runs, because ngspice reported
the failed stepping, so no figure came from them.

The trim bench now sweeps from 26 C up to 125 C and from 26 C down to
-40 C, each leg from its own operating point near the settled state, on
the same 16 temperatures as before. The model bench sweeps its transistors
from 25 C in the same way. Both parts then ran to the end from their
recorded decks (trimmed TC 15.4 and 30.2 ppm/C), and the whole lot was run
again on the new bench (section 6.4).

3.16 Trimcode bench past the time-out
-------------------------------------

The CI run of commit 8f764ac failed because the trimcode bench at slow_cold
had not finished after signoff's 30 minutes, while the lot run of section
6.4 shared the machine. Each of its 32 operating points starts from the
nodesets of the code 16 state and converges only by gmin stepping, about
55 s a point at ss and -40 C on the extracted core. In the green CI run of
commit 6f40f37, on an idle machine, the same run took 29.4 minutes, so the
bench had no margin. The trimcode bench now reads the 32 codes from one
transient that steps the pins through the Gray code, 73 to 78 s at every
corner (doc/notes/trim.rst, section 3), and keeps signoff's default time-out. Every other row of that run was met, both planted
faults were caught, and the model bench gave 0.0955, 0.0910 and 0.0983 mV at
tt, slow_cold and fast_hot.

3.17 Cost of sign-off
---------------------

CI must finish within 25 minutes on 8 cores, and the benches of both
configurations must sum to at most 200 CPU-minutes, so that a 2-core machine
finishes within 120 minutes. Each bench below was timed alone with
``/usr/bin/time signoff sim signoff/pentatrim.toml BENCH --corner NAME -j 1``
(with ``--at`` for one value of a row's list) on the extracted core with the
cells and benches of commit 79dc401, on a machine that three other jobs of
the same kind shared. Each such run includes about 4 s of signoff's extraction of the core,
which a whole run does once.

The following table gives the measured run of each bench at one corner and
the runs that a whole CI makes of it, with the planted faults (psr three times
more, vref once more) and core_vref of signoff/core.toml. Times at the other
corners are taken equal to a measured one of the same bench and setting.
The trim figure is the nominal part after the changes below.

================  ====  ==========================================  =========  =======
Bench             Runs  Measured, one run                           CPU-min    After
================  ====  ==========================================  =========  =======
trim              90    72 s tt, 77 s slow_cold, 79 s fast_hot       114       114
startup_dip       6     284 s tt, 1315 s slow_cold, 226 s fast_hot   30        5
                        (both dips)
ripple            9     10 MHz: 434 s tt, 426 s slow_cold, 416 s     26        26
                        fast_hot; 1 MHz: 74 s slow_cold, 58 s
                        fast_hot; 100 kHz: 24 s fast_hot
psr               6     68 s tt, 243 s slow_cold, 59 s fast_hot      12        5
model             3     255 s tt, 184 s slow_cold, 227 s fast_hot    11        11
loop              3     125 s slow_cold                              6         6
startup_off       3     106 s fast_hot                               5         5
startup           6     81 s (1 ms) tt, 27 s (10 us) and 75 s        5         8
                        (1 ms) slow_cold, 27 s (10 us) and 65 s
                        (1 ms) fast_hot
noise             3     87 s fast_hot                                4         4
trimcode          3     81 s slow_cold                               4         4
vref              7     19 s slow_cold                               2         2
pin_levels        3     35 s slow_cold                               2         2
startup_current   3     19 s slow_cold                               1         1
pins_open         3     17 s fast_hot                                1         1
idd               1     24 s slow_cold                               0.4       0.4
Sum                                                                  225       196
================  ====  ==========================================  =========  =======

The sum is 225 CPU-minutes against 200, before DRC, LVS and extraction, and
it was about 261 with the trim bench as it was. On 8 cores it is at least
28 minutes, and the startup_dip run at slow_cold alone takes 22 minutes.
Its run with the dip to 1.5 V (the run's deck at slow_cold, run again by
ngspice with its output time-stamped) spends about 20 s in the power-up, 89 s in
gmin stepping for the operating point before the dip, after ngspice reports
that a temperature limiting function received NaN, and 500 s in the 150 us
transient at steps of 0.1 us (2,076 points). A copy of that deck in which
the part powers up and dips in one transient from rest (uic, the dip at
170 us, 320 us at steps of 0.1 us, 4,476 points), run by ngspice outside
signoff, took 55 s. It settled 26.6 us after the supply's return against
26.8 us, read the same way from both waveforms, to the same final Vref within
1 uV. The three 10 MHz ripple runs take 21 of the ripple bench's 26 minutes.

The trim bench is the largest cost, because signoff runs it for 30 mismatch
samples at each of the three corners. The following table gives the time of
each step of the nominal part at slow_cold
(``signoff sim signoff/pentatrim.toml trim --corner slow_cold --samples 0 -j 1``,
extracted core), from the files that each step writes.

=====================================  ==========  ==========
Step                                   Before      After
=====================================  ==========  ==========
Reading at code 16, with the setup     18.9 s      16.8 s
Reading at the code, supply holds      25.4 s      22.2 s
Power-up at 125 C                      21.3 s      11.0 s
Temperature sweep                      39.8 s      27.1 s
Whole part                             105.5 s     77.2 s
=====================================  ==========  ==========

Two causes were found. The bench parsed the whole state file of every
reading to keep its last point, 5.4 s for the 82 MB file of the reading with
the supply holds, and only the power-up at 125 C needs its state. The bench
now writes no state file for its readings, and final_state reads the header
and the last point alone (0.2 s for that file). Of the sweep's 40 s, 18 s
went to the operating point at 125 C, which converges only by gmin stepping,
and the rest to the 15 further temperatures. The sweep now runs on a copy of
the cell netlist without capacitors (trim.bench.dc_netlist), because a
capacitor carries no current at DC, while the 1,647 wiring capacitors of the
extracted core filled the matrix.

The bench's figures were compared on mismatch samples 1 and 2 at fast_hot
(``signoff sim signoff/pentatrim.toml trim --corner fast_hot --samples 2 -j 1``,
extracted core). Codes, readings and trimmed errors are equal, the trimmed TC
moved by at most 1e-5 ppm/C (6.524541 to 6.524535 and 21.28838 to
21.2884 ppm/C), and no point of either sweep moved by more than 0.01 uV. The
two parts took 192 s before and 155 s after. The nominal part at slow_cold
keeps its code 14 and its trimmed error of 0.07486742%, and its TC moves from
8.610714 to 8.612991 ppm/C, because one point of its sweep converged 1.3 uV
away, within the solver's tolerance. The nominal part now takes 72, 77 and
79 s at tt, slow_cold and fast_hot.

Three other changes were tried on the nominal part at slow_cold and left out.

* KLU in the sweep took 24 s against 40 s, with the same curve within
  0.23 uV. At fast_hot, sample 2 (``--samples 2``) reported a singular matrix
  at an rppd node during gmin stepping, which voids the run, so the sweep
  stays on the default solver.
* Nodesets on every node, the trim network's nodes among them, let neither
  the plain Newton iteration nor gmin or source stepping converge at 125 C,
  and the operating point ended in the zero-current state after 118 s.
* A largest time step of 1 or 2 us in place of 0.5 us did not shorten a
  reading (11.4, 11.7 and 11.7 s), because the step follows the power-up's
  own dynamics.

3.17.1 Supply dip in one transient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The startup_dip bench now powers the part up on a 10 us ramp, holds the
supply until 170 us and then dips, all in one transient from rest (uic).
Only the record from 150 us on is saved, so the post reads 20 us of the
settled part before the dip and 130 us after it, as it did when the
transient started from the operating point, and the settling and the peak
are still counted from the supply's return to 2.7 V. The deck fails if Vref
lies more than 3% from 1.2 V or moves by more than 10 uV over the 20 us
before the dip.

The following table compares the two decks, each run alone with
``signoff sim signoff/pentatrim.toml startup_dip --corner NAME --at dip=VALUE -j 1``
on the extracted core. The column "Held" gives the mean Vref over the 20 us
before the dip less the operating point from which the former deck started
(its first point), and the times are wall-clock times of the runs, made with
two simulations at a time on the shared machine.

==========  ====  ===============  =====================  ======  ==========
Corner      Dip   Settling (us)    Peak (V)               Held    Time (s)
                  before / after   before / after         (uV)    before /
                                                                  after
==========  ====  ===============  =====================  ======  ==========
tt          1.5   28.04 / 27.43    1.199333 / 1.199333    -0.04   218 / 48
tt          0.8   28.27 / 28.07    1.199333 / 1.199333    -0.04   244 / 52
slow_cold   1.5   27.52 / 27.29    1.203093 / 1.203093    -0.02   275 / 55
slow_cold   0.8   28.83 / 28.74    1.203093 / 1.203093    -0.02   304 / 48
fast_hot    1.5   10.70 / 10.71    1.193607 / 1.193610    +3.67   99 / 57
fast_hot    0.8   35.79 / 35.69    1.193566 / 1.193566    +3.67   134 / 42
==========  ====  ===============  =====================  ======  ==========

The six runs take 302 s against 1,274 s. Over the 20 us before the dip Vref
moves by less than 0.01 uV at every corner. At fast_hot the held state lies
3.67 uV above the operating point. The former deck's run with the dip to
0.8 V ends within 0.01 uV of the held value, while its run with the dip to
1.5 V ends at the operating point's value, so the two differ in a slow state
that only the deeper dip resets. Both lie well inside the 10 uV check. The
settling moves by at most 0.61 us (tt, 1.5 V), well inside the row's
100 us. In the tt run with the dip to 1.5 V, Vref follows the same curve in
both decks within 1 uV until 5 us after the start of the dip, and the two
recoveries then part by up to 26 mV (11.5 us after the start) before they
settle to the same final value within 0.01 uV.

Vref is settled at 170 us, but not every node is. At tt the node voltages
at 170 us of the new deck's power-up were compared with the operating point
of the former deck (both decks cut short and run by ngspice with
``write ... all``, extracted core, dip to 1.5 V). Of the 4,467 nodes, 182
differ by more than 10 uV, and all of these by more than 1 mV. The largest
is the start-up's leg replica (xstart.diode), 2.880 V against 3.228 V. Once
the start-up has let go, only leakage moves this node, at about 0.27 mV/us
at 170 us, so it would take well over a millisecond to reach its DC value.
The rest are wiring nodes of the extracted core with no DC path, which sit
at 0 V in the operating point, and xstart.sink (-53 mV against 8 mV). The
dip therefore starts from a part that has been on for 170 us rather than
from its DC state. The difference in the start-up's replica accounts for the
0.61 us at tt, because moving the dip to 190 us, 20 us later, changed the
settling by only 0.01 us (27.44 us), so the time grid alone does not cause
it. The settling is shorter from the new state at every corner but
fast_hot with the dip to 1.5 V, by 0.09 to 0.61 us.

3.17.2 One operating point in the psr bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The psr bench ran ``op`` for its working-state check and its stress figures,
and the ``ac`` analysis then solved the same operating point again, by gmin
stepping at slow_cold. The deck now sets ``.option keepopinfo``, under which
ngspice keeps the AC analysis's own operating point as a plot (named "AC
Operating Point"), and it drops the ``op``. The check and psr_op.raw are
taken from that plot, and the stress post selects it by name. The following
table gives the figures and times of
``signoff sim signoff/pentatrim.toml psr --corner NAME -j 1`` (extracted
core).

==========  ==========================  ==========================  ===========
Corner      psr_dc (dB)                 psr_band (dB)               Time (s)
            before / after              before / after              before /
                                                                    after
==========  ==========================  ==========================  ===========
tt          -105.3425 / -105.3425       -43.60064 / -43.60064       85 / 58
slow_cold   -101.2253 / -101.2253       -43.68907 / -43.68907       102 / 62
fast_hot    -86.55316 / -86.55316       -44.59663 / -44.59663       58 / 38
==========  ==========================  ==========================  ===========

Every figure is equal to all printed digits, the stress figures of the
operating point among them (vgs_max_hv 3.3, 2.7 and 3.6 V, vds_max_hv
3.29993, 2.699935 and 3.599924 V).

3.17.3 Stress figures at every time step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The startup bench wrote stress.raw after ``linearize``, which resamples
every node at the 1 us print step, so a spike one solver step wide could fall
between two samples and escape the stress rows. The deck now writes
stress.raw before any resampling, with every node at every time step that
the solver took, and the stress figures keep their names
(startup.vgs_max_hv, startup.vds_max_hv). The psr bench reads its stress
figures from an operating point, which has no time steps to miss.

The stand-in deck tests/cases/stress_spike.cir puts a 2.5 V spike with
10 ns edges on a gate node that sits at 1.65 V, and the top of the spike is
a single time step. From every time step (stress_spike.raw.txt) the stress
post gives a largest VGS of 4.15 V, and from the same run resampled at
1 us (stress_spike_1us.raw.txt) it gives 2.97 V and misses the spike. The
test test_cli_stress_sees_a_spike_of_one_time_step checks both, and
test_the_startup_bench_keeps_every_time_step_for_stress fails if the deck
resamples before it writes stress.raw.

The following table gives the figures of
``signoff sim signoff/pentatrim.toml startup --corner NAME --at tramp=VALUE -j 1``
(extracted core) with every time step. The times before are those of the
cost table above, except at tt with the 10 us ramp, which was run again with
the former deck.

==========  ======  ==========  ==========  =======  ======================
Corner      Ramp    vgs_max_hv  vds_max_hv  Points   Time (s)
                    (V)         (V)                  before / after
==========  ======  ==========  ==========  =======  ======================
tt          10 us   3.312858    3.312858    2,027    29 / 50
tt          1 ms    3.3         3.299937    7,064    81 / 115
slow_cold   10 us   2.719197    2.832087    2,129    27 / 45
slow_cold   1 ms    2.7         2.699941    7,402    75 / 122
fast_hot    10 us   3.602727    3.605735    1,884    27 / 44
fast_hot    1 ms    3.6         3.599929    6,730    65 / 114
==========  ======  ==========  ==========  =======  ======================

Every row stays met against its 3.63 V. With the 10 us ramp at tt the former
deck gave 3.300119 V for both figures, so the resampled file missed 12.7 mV
of the largest VGS and VDS. With the 1 ms ramp at tt it gave 3.3 and
3.29993 V. The cost is in the file, which holds
4,467 node voltages a point (3,118 of them device-internal nodes, whose names
carry a '#') and takes 195 to 767 MB. The post spends about 49 s reading the
731 MB file of the 1 ms ramp at tt, so the six runs take 490 s against about
300 s. The file could be cut to the nodes that the stress post reads, or read
faster, and neither has been done yet.

3.17.4 Model bench sweep without capacitors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench's DC temperature sweep of the transistors was tried on the
cell netlist without capacitors (trim.bench.dc_netlist), as the trim bench's
sweep runs, and left out. The following table gives the figures of
``signoff sim signoff/pentatrim.toml model --corner NAME -j 1`` (extracted
core) with the full netlist and without capacitors, and the time of the
sweep step, from the files that it writes.

==========  ===========================  ===============  ===============
Corner      model_agreement (mV)         Sweep (s)        Bench (s)
            full / without               full / without   full / without
==========  ===========================  ===============  ===============
tt          0.0948280 / 0.0957605        82 / 56          241 / 221
slow_cold   0.0901857 / 0.0901829        54 / 212         174 / 343
fast_hot    0.0984333 / 0.0984439        81 / 55          230 / 211
==========  ===========================  ===============  ===============

The figure moves by at most 0.93 uV (tt). The sweep is 26 s shorter at tt
and fast_hot but 158 s longer at slow_cold, where both legs start from
their operating points by gmin stepping. The slow_cold sweep deck, run alone
by ngspice with the same nodesets, took 238 s without the capacitors and 53 s
with them, so the difference lies in the solver's path and not in the load of
the machine. The three corners together lose 106 s, and the bench keeps the
full netlist. Without ``.option noopiter`` the same deck without capacitors
took 75 s, still longer than the 53 s of the full netlist.

3.17.5 Estimate after the changes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The runs of sections 3.17.1 to 3.17.4 were made with the cells and benches
of commit 65181aa, two at a time on a machine that other jobs shared. The
column "After" of the cost table takes the six startup_dip runs of section
3.17.1 (302 s), the psr runs of section 3.17.2 (58, 62 and 38 s, each twice
for the planted fault) and the startup runs of section 3.17.3 (490 s), and
keeps every other bench as measured before. The sum falls from 225 to 196
CPU-minutes, before DRC, LVS and extraction and before the power-down benches
(en_off, en_rise, en_pulse, en_open and en_mid), which the table does not
hold. On 8 cores these benches need at least 24.5 minutes, and the longest
single run is now a 10 MHz ripple run of about 7 minutes. The former
startup_dip deck took 1,274 s for its six runs in these conditions against
the 1,825 s of the cost table, so the times of the table were not all taken
under the same load.

3.18 Inner nodes of the en pull-up fall to -4.6 V
-------------------------------------------------

The first bias-free pull-up of en was thirty 0.3u/100u hv PMOS in series with
their gates on vss, about 10 nA at tt, each inner node with 2 fF of wire load.
The pull-up it replaced, XMPE of 0.3u/100u with its gate on vss, carries about
0.30 uA at tt. In the startup bench at tt on the 10 us ramp (``signoff sim
signoff/pentatrim.toml startup --corner tt -j 1``, extracted core) the
stress figures read 4.59 V of VGS and 6.33 V of VDS, on XMPE4, XMPE5 and
XMPE27. The inner nodes fell to -4.6 V while the supply ramped, because each
device that turned on drew its channel charge from a node of a few
femtofarads. A deck of the en input alone, outside the benches, stopped on
"timestep too small" at the first inner node when the stack had no wire
loads.

The stack was replaced by two diodes in series, each of two 0.3u/100u PMOS
with their gates on the lower drain, 12.5 nA at tt with en low (bench
en_off). The same startup bench then read 3.30 V of VGS and 3.30 V of VDS
at tt, and 3.60 V and 3.60 V at fast_hot, the supply itself.

3.19 Inner nodes of the en pull-up jump at the edges of en
----------------------------------------------------------

The two-diode pull-up of section 3.18 still had an inner node in each diode
with no gate on it. A copy of the en_pulse deck at tt (extracted core) that
also wrote every node, read with ``python3 -m measure stress``, gave 4.65 V
of VGS and 5.73 V of VDS. At the 10 ns falling edge of en the middle node of
the upper diode fell to -2.43 V, and at the rising edge that of the lower
diode rose to 3.92 V, 0.62 V above vdd.

The pull-up is now three single 0.3u/10u PMOS diodes in series, so each inner
node carries the gate of the device above it. A deck of the pull-up with the
en input alone, driven through 1 kohm with 10 ns edges at a steady supply,
kept every inner node between 1.2 V and vdd at the three corners. It draws
10.0 nA at tt, 21 pA at slow_cold and 43 nA at fast_hot. The en_pulse and
en_rise benches now print the stress figures, and section 9 gives them.

3.20 Trickle chain switched by its gates
----------------------------------------

The start-up trickle XMR (0.3u/600u) is now six 0.3u/100u NMOS in series,
which can be drawn as a compact serpentine. They first had their gates on
on, so that en low cut the trickle. The en_pulse bench at fast_hot
(``signoff sim signoff/pentatrim.toml en_pulse --corner fast_hot -j 1``,
extracted core) then gave 3.73 V of VDS on XMR1, over the 3.63 V of the
stress rows. At the falling edge of en the chain's channel charge went onto
its inner nodes, which fell to -0.47 V, where their junctions to the
substrate conduct, while trickle1 rose to 3.27 V. At the rising edge
trickle1 rose to 3.89 V, 0.29 V above vdd.

The chain's gates were then put on vdd, with a 1u/1u NMOS switch on on at
the chain's foot. The en_rise bench at fast_hot (``signoff sim
signoff/pentatrim.toml en_rise --corner fast_hot -j 1``, extracted core) gave
4.03 V of VDS on XMR3. While disabled the chain's nodes floated near 2.7 V
with its devices barely on, and when the foot switch closed the node between
XMR2 and XMR3 rose to 5.77 V. A deck of the trickle alone, with on driven in
10 ns edges at a steady supply, showed the same at the three corners, an
inner node rising as far as 23 V above vdd at fast_hot for a single step.

The switch XMRS now sits at the top of the chain, between the diode XMD and
XMR1. While disabled every node of the chain rests at vss with every device
fully on, so no channel charge is stranded when the switch opens or closes.
In the same deck every inner node stayed between -0.27 V and 1.0 V below
vdd at the three corners, and the deck's supply current moved by less than
0.1% against the chain switched at its foot.

4. Noise
========

The output noise comes from the core and the amplifier and reaches vref
through the pole of (R3 + R_f)(C_f + 2 pF). R_f is 40 rppd units (eight
strips of five, 200 kohm at tt) and C_f is six 30u x 30u hv NMOS gates in
inversion, so the pole lies near 13 kHz at fast_hot against 30 kHz before.
Two bounds hold the pole. The DC output resistance, R3 with R_f in series,
must move Vref by at most 0.6 mV under 1 nA drawn at the pin (row
load_shift), and the pin capacitance must stay at or below 26 pF (row
vref_cap), because R3 still charges it during start-up with R_f bypassed.
The load_shift bench gives both figures (``signoff sim
signoff/pentatrim.toml load_shift --corner CORNER``). The following table
gives the figures on the extracted core, with the other blocks schematic.

=============================  ========  ==========  =========  =====
Figure                         tt        slow_cold   fast_hot   Unit
=============================  ========  ==========  =========  =====
Output noise, 1 Hz to 5 MHz    104.12    96.13       114.58     uVrms
Vref shift under 1 nA          0.508     0.554       0.467      mV
Capacitance at vref            24.73     24.02       25.45      pF
Settling to 0.1%               62.5      61.2        69.1       us
=============================  ========  ==========  =========  =====

The load_shift bench first took the shift from two operating points, 0 and 1
nA drawn, at a reltol of 1e-8, because the shift is close to the default
reltol times Vref. With the power-down's start-up both points failed gmin
and source stepping at slow_cold, and at a reltol of 1e-6 the loaded one
still failed. The bench now reads the shift from the impedance at vref at
0.1 Hz, which gives 0.554 and 0.467 mV at slow_cold and fast_hot against
0.551 and 0.465 mV from the two points.

The noise figures come from ``signoff sim signoff/pentatrim.toml noise
--corner CORNER`` and the settling from the settle_fine bench (section 4.1).
The stretch row of 125 uVrms is met at every corner. The project's goal of
60 uVrms is not (section 4.3).

4.1 Fast-settle bypass
----------------------

With R_f in circuit the time constant reaches 13 us at slow_cold, and 1%
settling through the filter alone would take about 60 us. The switch XMB
therefore shorts R_f while fast is high. The start-up drives fast from a timer node,
armed, which is held at vdd while the start-up holds, while the part is
disabled and while the gate-line clamp conducts. After release a copy of the
clamp's leg current (XMTS, about 10 nA) discharges a 0.5 pF MIM, and XMTK
latches the node low once it passes the threshold of XMP4 and XMN4. The
clamp is sensed by XMTD, a tenth of the follower XMCF with the same VGS, so
a dip that leaves the start-up released (1.5 V at fast_hot) arms the timer
as well. The MIM returns to vdd, so armed follows the supply back up and the
timer starts from the full rail after a dip.

The timer ends 91 to 101 us after the start of the 10 us ramp, 70 us after
release at slow_cold and 79 us at fast_hot (startup bench, 10 us ramp). The switch's channel charge then moves vref by
0.23 to 0.35 mV, which decays through the slow pole within 60 us. A 4u/1u
switch moved it by 1.35 mV, outside the 0.1% band, so the switch is 1u/1u
(``signoff sim signoff/pentatrim.toml settle_fine --corner fast_hot``,
extracted core).

The start-up and dip rows were run again with the timer at half its MIM
(``alter @c.xdut.xstart.xct.c1[scale] = 0.5`` ahead of the transient in a
copy of each deck, outside CI), which ends it 39 us after release at
slow_cold and 45 us at fast_hot, well below its short corner. The following
table gives the figures on the extracted core.

=========================  =========  ===========  =========  ===========
Row                        slow_cold  slow_cold,   fast_hot   fast_hot,
                                      short timer             short timer
=========================  =========  ===========  =========  ===========
startup, 10 us ramp        41.4 us    41.4 us      51.0 us    51.0 us
startup_from_off           42.3 us    42.3 us      50.4 us    50.4 us
startup_dip, dip to 1.5 V  33.1 us    33.1 us      11.1 us    11.3 us
startup_dip, dip to 0.8 V  36.2 us    36.2 us      42.4 us    42.4 us
=========================  =========  ===========  =========  ===========

These runs predate the divider end decoupling of section 9.2, with which the
nominal figures move by less than 1 us. The short timer moves no figure by
more than 0.2 us. At tt it gives 43.8 us on the 10 us ramp, 43.3 us from the
zero-current state and 33.7 and 34.7 us after the dips to 1.5 and 0.8 V. In
every run the peak of Vref is its final value (1.1993 V at tt, 1.2031 V at
slow_cold, 1.1936 V at fast_hot). With the 1 ms ramp the startup bench gives
0 us at both corners.

With the planted fault cc_to_vss applied to a copy of the tree before the
divider end decoupling, the psr bench gives -6.8, -9.0 and -4.7 dB in band
at tt, slow_cold and fast_hot (extracted core), so the lower pole leaves
psr_band catching it. Without the fault the bench gives -47.8 dB at
slow_cold and -48.3 dB at fast_hot.

4.2 Shares by source
--------------------

The noise_shares bench sums the integrated noise power of every device
(``signoff sim signoff/pentatrim.toml noise_shares --corner fast_hot``,
extracted core, 1 Hz to 10 MHz). The following table gives the shares before
and after the change of the output pole.

=============================  =====================  =====================
Source                         R_f 20 kohm, 4 gates   R_f 200 kohm, 6 gates
=============================  =====================  =====================
Total                          152.5 uVrms            114.4 uVrms
Mirror leg M2 (core)           16.7%                  19.3%
R2 (core)                      17.7%                  16.4%
Trim divider                   17.3%                  16.0%
Amplifier input pair           15.4%                  15.7%
Bipolars (core)                7.6%                   7.0%
Mirror leg M3 (core)           6.7%                   6.8%
R1 and R3 (core)               5.2%                   4.7%
Trim switches                  4.8%                   4.4%
Amplifier folding sinks        4.5%                   4.6%
Mirror leg M1 (core)           3.1%                   3.6%
R_f                            0.3%                   0.9%
Other                          0.8%                   0.7%
=============================  =====================  =====================

The core's own devices carry 58% of the power after the change, 87 uVrms at
fast_hot. No change outside the core can bring the total under 60 uVrms
while the output pole stays within its two bounds.

4.3 Attempts
------------

Each attempt below gives the noise bench's figure (``signoff sim
signoff/pentatrim.toml noise --corner CORNER``) on the extracted core.

1. Error amplifier (doc/notes/error_amp.rst, section 2). A wider input pair
   and more tail current halved the amplifier's noise power, and the total
   went from 193.5 to 189.8 uVrms at fast_hot, because the trim path and
   the core led it.
2. Trim path (doc/notes/trim.rst, section 5.1). A divider of 200 kohm and
   switches of 2u/0.45u gave 149.7, 137.2 and 165.7 uVrms at tt, slow_cold
   and fast_hot. At commit 79dc401 the bench gives 152.86 uVrms at
   fast_hot, with the shares of the first column of section 4.2.
3. Output pole. R_f went from 20 to 200 kohm and C_f from four gates to
   six, with the bypass of section 4.1. The bench gives 104.12, 96.13 and
   114.58 uVrms at tt, slow_cold and fast_hot, which meets the stretch row.
   Both bounds of the pole are close to their limits (load_shift 0.554 mV
   at slow_cold, vref_cap 25.45 pF at fast_hot), so this lever is spent.
4. Remaining levers, weighed from the shares at fast_hot and not built.
   Flicker noise is a fifth of the input pair's power, so a pair of twice
   the area would take about 1.6% off the total power. Its white noise
   follows its gm at a gm/Id near 21, and more tail current is not
   available, because the open-pin supply current is 39.35 uA at fast_hot
   against 40. A divider of 150 kohm would take about half the divider's
   16% away, for a total near 110 uVrms, with new tap constants. None of
   these reaches 60 uVrms, which needs degenerated mirror legs and a redraw
   of the core.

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
netlist. After the start-up was repaired, the vref bench at fast_hot stalled
on this netlist and on a copy with selft=0 on every npn13G2 alike; the cure
was a solver option, not the netlist (section 3.14). The following table compares the two.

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

=========================  ==============  ==============
Bench, corner              Extracted core  Schematic
=========================  ==============  ==============
vref, tt                   20 s            11 s
loop, tt                   88 s            14 s
psr, tt                    77 s            16 s
startup, slow_cold         115 s           83 s
trim, slow_cold, one part  104 s           44 s
=========================  ==============  ==============

At 104 s a part, the trim bench over its 90 parts
needs about 160 CPU minutes on the extracted core, against about 65 on the
schematic.

6. Mismatch and centring
========================

The trimmed temperature coefficient follows the part of the untrimmed error
that is not PTAT, about 2.8 ppm/C per mV, because the trim removes any error
with a PTAT knob. The first cut (commit abd0a4c) trimmed 300 mismatch samples
at tt on the schematic to a mean of 25.1 ppm/C (sigma 15.3), with 22 parts
above 50, 3 above 70 and one, sample 283, at 90.8 ppm/C (untrimmed -27.7 mV,
code 28), against the limit of 80 ppm/C (design review, S5). Its untrimmed
sigma was 9.25 mV. Two causes were measured on that cut.

* Centring. A part without mismatch read 1.1955 V at code 16 and trimmed to
  code 18 or 19. The 4.5 mV that it was trimmed by is not PTAT, so every part
  lost about 12 ppm/C of tilt to the trim and ended near 20 ppm/C.
* Random error that is not PTAT: the amplifier's offset (5.6 mV at vref,
  about 0.45 mV at its input, well above the pair's own 0.17 mV, so the
  folding sinks shared it) and the core MOS (the output leg's ratio to the
  core legs is a gain error of 1.2 V times its mismatch).

6.1 Cure
--------

* The untrimmed part is centred: R1, R2 and R3 of 53, 5 and 61 units place
  the zero temperature slope at code 15.50 and 1.2002 V at tt (benches/zero_tc.sp,
  ``signoff sim signoff/pentatrim.toml zero_tc --corner tt --schematic``,
  commit dff7e78). The longer R2 also moves the tap to alpha = 0.85, which cuts
  the gain from an amplifier offset to vbg from 20.6 to 13.9 (section 2).
* The mirror legs M1 to M4 went from 14u/10u to 28u/20u in two fingers: the
  same W/L and VSG, half the current mismatch. M5 went from 3.5u/10u to 7u/20u
  to match, the cascodes are split into two fingers, and the cascode bias MB
  went from 2u/9u to 1u/14u, which gives the mirror devices 0.48 to 0.71 V of
  VSD.
* The input pair went from 400u/3.5u to 400u/7u (0.12 mV of offset), and the
  folding sinks and their bias from 20u/32u to 40u/64u (2560 um2, 0.14 mV).
  Their overdrive could not rise, because the fold level leaves the sinks
  0.18 V of VDS margin at fast_hot.

The amplifier's margins stay positive at every crossing, the least being the
output cascode XMP6's 0.09 V at ss, 125 C, 2.7 V (section 7).

6.2 300 parts at tt
-------------------

The trim bench ran over 300 mismatch samples at tt on the schematic with
``signoff sim signoff/pentatrim.toml trim --corner tt --schematic --samples 300
-j 4`` (commit d02d292, 2026-12-25, 47 minutes on four cores), summarised by
``python3 -m trim.summary FOLDER --samples 300``. Both rows are met by every
part. The following table compares the run with that of the first cut.

==================================  ==================  ==================
Figure                              First cut           This run
==================================  ==================  ==================
Untrimmed, mV from 1.200 V          sigma 9.25          mean +1.19, sigma 7.48
Untrimmed range, mV                                     -21.74 to +26.59
Codes chosen                        up to 30            5 to 26
Trimmed TC, ppm/C                   mean 25.1, s 15.3   mean 13.19, s 7.27
Worst trimmed TC, ppm/C             90.8 (sample 283)   43.60 (sample 178)
Parts above 50, 70, 80 ppm/C        22, 3, 1            0, 0, 0
Trimmed error, %                                        mean 0.049, s 0.029
Worst trimmed error, %                                  0.099 (sample 231)
Parts out of the trim range         0                   0
==================================  ==================  ==================

The worst part, sample 178, read +1.9 mV untrimmed and took code 15. Its
tilt comes from errors that cancel at 27 C, not from a large trim. Four
parts needed the one-code move (a third reading), and 30 parts had a
power-up that stalled and was run again (section 3.14).

6.3 Split by block
------------------

The kit's mismatch was kept on one group of devices alone, with mm_ok=0 on
every other device (``python3 -m trim.mismatch_groups`` writes the cells and
a configuration for each group into build/mismatch/), and the trim bench ran
over 30 samples at tt on the schematic, ``signoff sim
build/mismatch/GROUP/pentatrim.toml trim --corner tt --schematic --samples 30``
(commit d02d292). Switching a device's draw off moves the draws of every
device after it in the netlist, so only the spreads compare, never single
samples. The first-cut columns come from the same split on the first cut.

=========================  ============  ============  ============  ============
Mismatch kept on           First cut,    First cut,    This run,     This run,
                           untrimmed     trimmed TC    untrimmed     trimmed TC
                           sigma, mV     ppm/C         sigma, mV     ppm/C
=========================  ============  ============  ============  ============
npn13G2 units (Q1, Q2)     6.2           17 to 24      6.22          6.1 to 9.1
error_amp                  5.6           7 to 40       2.48          6.0 to 20.4
core MOS (legs, cascodes)  4.2           7 to 50       1.99          7.1 to 21.4
R2, R3                     1.4           13 to 25      1.36          6.1 to 12.8
R1a, R1b                   0.6           18 to 31      0.62          7.2 to 12.5
=========================  ============  ============  ============  ============

The npn13G2 units' error is PTAT and the trim removes it as designed; with
the part centred, their trimmed TC fell from 17 to 24 ppm/C to 6.1 to
9.1 ppm/C, the curvature and the half step that remain. The error that is not
PTAT, summed in power over the other four groups, fell from 7.2 to 3.5 mV
sigma, led now by the amplifier (2.5 mV) and the core MOS (2.0 mV). The
resistor groups hardly moved, as their devices were not changed.

6.4 Production lot on the extracted core
----------------------------------------

The production lot ran the trim bench over 300 mismatch samples at tt on the
extracted core with ``signoff sim signoff/pentatrim.toml trim --corner tt
--samples 300 -j 6 --out RUN`` (commit 82c1bf8,
2026-12-25, 85 minutes on six cores), and ``python3 -m trim.lot`` wrote
its report. The report was withdrawn once the amplifier, the trim network
and the divider decoupling changed, and ``make lot`` has not been run on the
present circuit. 298 parts gave figures, and each meets
both rows. The following table compares it with the schematic run of
section 6.2.

==================================  =====================  =====================
Figure                              Schematic, 6.2         Extracted lot
==================================  =====================  =====================
Untrimmed, mV from 1.200 V          mean +1.19, s 7.48     mean +1.20, s 7.46
Untrimmed range, mV                 -21.74 to +26.59       -20.13 to +21.27
Codes chosen                        5 to 26                7 to 25
Step, %                                                    mean 0.1965, s 0.0009
Trimmed TC, ppm/C                   mean 13.19, s 7.27     mean 12.99, s 6.18
Worst trimmed TC, ppm/C             43.60 (sample 178)     33.40 (sample 68)
Parts above 50, 70, 80 ppm/C        0, 0, 0                0, 0, 0
Trimmed error, %                    mean 0.049, s 0.029    mean 0.051, s 0.028
Worst trimmed error, %              0.099 (sample 231)     0.099 (sample 10)
Parts out of the trim range         0                      0
==================================  =====================  =====================

The step of each part is read from its readings at code 16 and at its own
code (262 parts, the other 36 stayed at code 16). It spreads from 0.1943 to
0.1992%, within the 0.200% of the trim_step row.

Samples 271 and 280 gave no figures. Their sweeps after trim failed on "gmin
stepping failed" in the temperature sweep (section 3.15), so the report
lists them as misses. Their readings had trimmed them normally: sample 271
read 1.21653 V at code 16 and took code 9, and sample 280 read 1.20106 V and
kept code 16. Run again by hand from their recorded header and cells with
the two-leg sweep of commit f30162f, they gave a trimmed TC of 15.38 and
30.16 ppm/C and a trimmed error of 0.024 and 0.089%, both within the rows.

The lot was started again on the two-leg sweep (commit f30162f, ``-j 7``) and stopped after 134 parts, to leave the
machine to CI. In each of those 134 parts it gave the same code and
untrimmed reading as the lot above, and a trimmed TC within 0.0005 ppm/C.
The extracted lot has no part above 80 ppm/C, so the share of non-PTAT
error needs no further cut (finding S5).

6.5 Spread after the changes that complete the circuit
------------------------------------------------------

The trim bench of CI runs 30 mismatch samples at each corner. The following
table gives its figures before (CI run of commit 40fada9) and after the
amplifier, trim network, output filter and decoupling changes (CI run of
commit 5ad88ec), each from ``python3 -m trim.summary RUN --corner CORNER
--samples 30`` on the run's folder.

==============================  ======================  ======================
Figure                          Commit 40fada9          Commit 5ad88ec
==============================  ======================  ======================
Untrimmed sigma, mV             5.3 to 5.4              5.32 to 5.39
Trimmed TC, mean at tt, ppm/C   13.36                   15.55
Trimmed TC, worst, ppm/C        31.51                   35.48 (slow_cold)
Trimmed error, worst, %         0.0986                  0.0991
Parts out of range              0                       0
==============================  ======================  ======================

The untrimmed spread did not change, but the trimmed TC grew by about
2 ppm/C in the mean and 4 ppm/C in the worst part. The mirror legs were not
degenerated, so the larger pair alone could cut the share that is not PTAT,
and the cause of the growth has not been analysed. It stays listed in
signoff/pending.

7. Crossings
============

7.1 Crossing corners
--------------------

Each block's shortest bench and the whole-reference benches ran at six
settings that cross the corners of the specification. They ran on commit
26875e2 (2026-12-25) with the extracted core and the other blocks'
schematics, one run a setting, with ``signoff sim CONFIG BENCH --corner
CORNER [--at ...] -j 1``. CONFIG is a scratch configuration outside the
repository that includes signoff/pentatrim.toml and adds the corners ss_bcs
and ff_wcs of settings e and f.

=======  ======================================  ======================================================
Setting  Process, temperature, supply, passives  Reached by
=======  ======================================  ======================================================
a        ss, -40 C, 3.6 V, wcs                   ``--corner slow_cold --at vdd=3.6``
b        ff, -40 C, 2.7 V, bcs                   ``--corner fast_hot --at vdd=2.7 --at temp=-40``
c        ff, 125 C, 2.7 V, bcs                   ``--corner fast_hot --at vdd=2.7``
d        ss, 125 C, 2.7 V, wcs                   ``--corner slow_cold --at temp=125``
e        ss, -40 C, 2.7 V, bcs                   ``--corner ss_bcs``
f        ff, 125 C, 3.6 V, wcs                   ``--corner ff_wcs``
=======  ======================================  ======================================================

Passives here means the res, cap and hbt corners together, so e and f set
the passives and the bipolars against the transistors. The table gives the
figure of each run and, for a row's figure, its limit. The block benches
have no rows; their figures are held to the block budgets of the
architecture (amplifier gain of 80 dB or more, positive headroom margins, a
phase margin of 50 deg). Every run completed and every figure is met.

=============  =================  ================================  =======  =======  =======  =======  =======  =======  ====
Block          Bench              Figure (limit)                    a        b        c        d        e        f        Met
=============  =================  ================================  =======  =======  =======  =======  =======  =======  ====
npn13G2 unit   device_vbe         Vbe of a Q1 unit, 27 C, V         0.6075   0.5935   0.5935   0.6075   0.5935   0.6075   yes
npn13G2 unit   device_vbe         zero-TC voltage, 27 C, V          1.0665   1.0663   1.0663   1.0665   1.0663   1.0665   yes
error_amp      error_amp_open     DC gain, dB (80)                  125.1    126.1    114.7    116.1    125.7    106.7    yes
error_amp      error_amp_open     least headroom margin, V (0)      0.143    0.255    0.174    0.089    0.144    0.172    yes
error_amp      error_amp_loop     phase margin, deg (50)            70.8     66.0     75.0     78.9     67.4     78.0     yes
error_amp      error_amp_loop     PSR at DC on vbg, dB (-55)        -83.3    -120.9   -118.8   -115.9   -118.1   -69.4    yes
trim_network   trim_network_taps  largest step / nominal            1.0035   1.0035   1.0034   1.0036   1.0035   1.0034   yes
trim_network   trim_network_taps  least step / nominal              0.9963   0.9963   0.9965   0.9962   0.9963   0.9965   yes
reference      vref               untrimmed error, % (3)            0.387    0.266    0.307    0.858    0.266    0.855    yes
reference      vref               supply current, uA                24.7     29.5     28.6     23.7     29.4     23.9     yes
reference      psr                PSR at DC, dB (-55)               -87.5    -105.5   -100.5   -97.5    -105.5   -73.5    yes
reference      psr                PSR, 1 kHz to 100 MHz, dB (-25)   -52.3    -51.5    -53.2    -53.1    -50.4    -53.7    yes
reference      loop               phase margin, deg (50)            69.3     65.9     72.1     74.5     66.9     74.8     yes
reference      startup            settling, 10 us ramp, us (100)    41.6     26.2     51.4     69.2     31.1     61.4     yes
reference      startup            settling, 1 ms ramp, us (100)     0        0        0        0        0        0        yes
reference      startup            peak Vref, both ramps, V (1.32)   1.2855   1.2537   1.1964   1.2104   1.2745   1.2104   yes
reference      startup_off        settling, us (100)                32.9     29.5     55.3     69.4     12.1     75.4     yes
reference      startup_off        peak Vref, V (1.32)               1.2046   1.1968   1.1963   1.2103   1.2111   1.2103   yes
reference      startup_dip        settling, dip to 1.5 V, us (100)  23.5     20.9     16.6     25.1     21.4     7.9      yes
reference      startup_dip        settling, dip to 0.8 V, us (100)  25.0     23.0     32.5     41.5     21.9     37.6     yes
reference      startup_dip        peak Vref, both dips, V (1.32)    1.2046   1.1968   1.1963   1.2103   1.1968   1.2103   yes
=============  =================  ================================  =======  =======  =======  =======  =======  =======  ====

device_vbe sweeps temperature itself and reads only the hbt corner, so a, d
and f repeat one figure and b, c and e the other. The supply current has a
row at tt alone (at most 40 uA). error_amp_loop drives the core without the
output filter, so its supply rejection in band is read at vbg (-15.7 to
-16.8 dB at these settings against -16.5 dB at tt) and the psr bench gives
the row's figure at vref. On the 1 ms ramp Vref is within 1% of its final
value when the supply reaches 2.7 V, so the settling time reads 0. After
either dip Vref never rises above its final value. The least headroom
margin of error_amp_open is that of the PMOS output cascode XMP6 at a, b, d and
e, and that of the input pair at c and f.

7.2 Start-up over mismatch
--------------------------

The start-up benches ran over 30 mismatch samples on the schematic at
slow_cold (ss, -40 C, 2.7 V, wcs) and at ff, -40 C, 2.7 V (bcs), with
``signoff sim CONFIG BENCH --corner slow_cold --schematic --samples 30`` and
``signoff sim CONFIG BENCH --corner fast_hot --at vdd=2.7 --at temp=-40
--schematic --samples 30`` (commit 26875e2, 2026-12-25). A mismatch sample
runs the deck's own parameters, the 10 us ramp and the dip to 1.5 V, so the
scratch configuration also held copies of the startup and startup_dip decks
with the 1 ms ramp and the dip to 0.8 V as their defaults. Four of the 240
sample runs stalled with "timestep too small" (section 3.14): the 10 us ramp
at slow_cold, sample 25, and the 1 ms ramp at slow_cold, samples 10 and 26,
in a Q1 unit, and the 1 ms ramp at ff, -40 C, sample 24, at node trim4. Each
was run again from its own deck with ``.option trtol=1`` added, outside signoff, and
measured by the bench's own post command; the table includes them. Every
sample meets the rows.

==================  ===========  ===================  ===================  ============
Bench               Setting      Peak Vref, V (1.32)  Settling, us (100)   Peak - final
==================  ===========  ===================  ===================  ============
startup, 10 us      slow_cold    1.2515 to 1.2869     37.9 to 42.5         84.3 mV
startup, 10 us      ff, -40 C    1.2390 to 1.2669     25.3 to 27.9         72.4 mV
startup, 1 ms       slow_cold    1.1872 to 1.2190     0                    0.7 mV
startup, 1 ms       ff, -40 C    1.1792 to 1.2105     0                    0.1 mV
dip to 1.5 V        slow_cold    1.1868 to 1.2185     25.5 to 27.0         0
dip to 1.5 V        ff, -40 C    1.1791 to 1.2104     20.4 to 21.5         0
dip to 0.8 V        slow_cold    1.1868 to 1.2185     26.1 to 27.7         0
dip to 0.8 V        ff, -40 C    1.1791 to 1.2104     22.6 to 23.5         0
==================  ===========  ===================  ===================  ============

The highest peak, 1.2869 V, is sample 9 on the 10 us ramp at slow_cold,
33 mV under the row. The largest overshoot over the final value is that of
sample 20 on the same ramp. After a dip Vref never rises above its final
value in any sample.

7.3 Start-up over mismatch on the frozen circuit
------------------------------------------------

The mirror legs were not degenerated, so the start-up's replica legs and
the 1/400 copies stay equal to the legs, and the case of finding P1 does not
arise. The 30-sample start-up runs of section 7.2 were not repeated on the
frozen circuit. The start-up rows ran at every corner in CI with the
fast-settle timer at half its length.

8. Behavioural model
====================

The behavioural model (model/pentatrim.va, compiled by OpenVAF with ``make
model`` into build/model/pentatrim.osdi) gives Vref from temperature, code and
supply with the terms of the core equations. The model bench
(``python3 -m model.bench``, bench model of signoff/pentatrim.toml) fits its
parameters at each corner from block simulations at that corner, compiles it
and compares it with the transistors. Its figure vref_error_mv is the largest
difference from -40 to 125 C, held to 1 mV by the row model_agreement.

8.1 Equations
-------------

With T in kelvin, T0 = 300.15 K, Vt = kT/q and c the code, the model computes

::

   Vbe(T)   = VG0 - (VG0 - Vbe0) T/T0 - (eta - 1) Vt ln(T/T0)
   n(T)     = n0 (1 + TNF (T - T0))
   dVbe(T)  = n(T) Vt ln 8 + Vt leak0 (T/T0)^3.3 exp(1.12 eV/(k T0) - 1.12 eV/(k T))
   alpha(c) = alpha + (c - 16) alpha_step
   Vref     = gain (Vbe(T) + alpha(c) dVbe(T)) + psr_dc u + psr_band u (s/p) / (1 + s/p)

where u = V(vdd) - vdd0 is the supply's distance from that of the fit and p
the pole. Vbe is that of a Q1 unit in the core (node x), dVbe that of the 1:8
pair (x - z), gain stands for R3/R1 and alpha for the PTAT gain on dVbe,
(R1/R2) a - (1 - a) at a tap fraction a. The leakage term is the
collector-substrate leakage of the npn13G2 units as a share of their current,
with the temperature law of the kit's card (eaic = 1.12 eV, xii = 3.3). The
supply path is first order: an inner node follows u through the pole with
ddt, and u less that node passes psr_band above the pole. The model has the
macro's ports, as the following table shows.

=============  ==============================================================
Port           Function
=============  ==============================================================
vdd, vss       supply, read for the supply path and the pin threshold
vref           Vref through 1 kohm
trim4..trim0   code, each pin reading 1 above V(vdd)/2 (tanh over 10 mV)
=============  ==============================================================

8.2 Fit
-------

Each parameter comes from one block simulation at the corner's models and
supply, with the cells that signoff builds (model/fit.py, least squares
throughout). The following table lists them. The core's operating points are
the final states of 200 us power-up transients at code 16, one at each of
125, 70, 15 and -40 C.

===========================  ====================================================
Parameter                    Fitted from
===========================  ====================================================
VG0                          a unit npn13G2 at 83.3 nA (the core's Q1 density,
                             selft=0) at the four temperatures, Vbe law
Vbe0, eta                    x at the four temperatures, Vbe law with VG0 kept
n0, TNF, leak0               x - z at the four temperatures, linear in all three
gain, alpha                  vbg = gain (x + alpha (x - z)) at the four
                             temperatures
alpha_step                   Vref at codes 0, 8, 16, 24 and 31, 27 C, each read
                             after a power-up as the trim procedure reads it:
                             the slope over Vref(16) is the step
psr_dc, psr_band, p          AC of vref against vdd at code 16 and the corner's
                             temperature, the psr bench's circuit, up to the
                             peak of the response
vdd0                         the corner's supply
===========================  ====================================================

The bench then sweeps the compiled model and the whole reference (code 16,
the corner's supply) from 125 to -40 C in 5 C steps, 34 temperatures. The
reference's sweep is a DC sweep from the nodesets of the 27 C power-up, with
noopiter. The bench fails when an ngspice run prints an error, when the
compiled model departs from the fitted equations by more than 1 uV or from
the fitted supply path by more than 1%, and when Vref leaves 1.2 V by more
than 5% in any block simulation.

8.3 Agreement
-------------

The following table gives the figures and fitted parameters of ``signoff sim
signoff/pentatrim.toml model --corner CORNER -j 1`` on commit b040b98, with the extracted core and the
other blocks' schematics. The run time is the bench's own, on one core.

========================  ===========  ===========  ===========
Figure                    tt           slow_cold    fast_hot
========================  ===========  ===========  ===========
vref_error_mv             0.0955       0.0910       0.0983
at                        0 C          0 C          0 C
VG0, V                    0.97718      0.97759      0.97686
Vbe0, V                   0.59296      0.59840      0.58962
eta                       4.410        4.386        4.427
n0                        0.94158      0.94159      0.94157
TNF, 1/K                  1.654e-4     1.650e-4     1.656e-4
leak0                     5.52e-8      6.04e-8      4.99e-8
gain                      1.15096      1.15095      1.15098
alpha                     8.9033       8.9033       8.9027
alpha_step                0.040503     0.040500     0.040507
step, %                   0.19651      0.19548      0.19717
design step, %            0.1965       0.1965       0.1965
psr_dc, dB                -120.4       -102.0       -75.3
psr_band, dB              -52.9        -53.1        -52.8
pole, kHz                 13.7         12.4         12.9
bench run time            210 s        169 s        214 s
========================  ===========  ===========  ===========

The differences stay within 0.1 mV over the whole range at every corner: at
tt they are -4 uV at 125 C and -55 uV at -40 C, and the largest lies near
0 C, where the Vbe law's residual on x adds to that of dVbe. The transistor
curve has a box of 1.9 mV at tt and fast_hot and 5.6 mV at slow_cold. The
fitted step lies within 0.6% of the design step at every corner, and TNF
comes out at 1.65e-4/K, near the 1.5e-4/K of the design review. On the
schematic core at tt the figure is 0.0959 mV (``--schematic``, run
tt-schematic, commit b040b98).

8.4 Runs
--------

Every run of the model bench that gave a figure is listed in the following
table. Each was ``signoff sim signoff/pentatrim.toml model --corner CORNER -j
1 --out RUN``, with ``--schematic`` where the core column
says schematic, while a mismatch run held six other cores.

===============  ====================================  ==========  ==========  =========
RUN              Commit                                Core        Figure      Run time
===============  ====================================  ==========  ==========  =========
tt-try1          82c1bf8 with the first model,         extracted   0.872 mV    956 s
                 not committed
tt-try2          4b94f55                               extracted   0.0955 mV   235 s
tt-sch-try2      4b94f55                               schematic   0.0959 mV   121 s
slow_cold-try2   4b94f55                               extracted   0.0910 mV   220 s
fast_hot-try2    4b94f55                               extracted   0.0983 mV   221 s
tt               b040b98                               extracted   0.0955 mV   210 s
slow_cold        b040b98                               extracted   0.0910 mV   169 s
fast_hot         b040b98                               extracted   0.0983 mV   214 s
tt-schematic     b040b98                               schematic   0.0959 mV   114 s
===============  ====================================  ==========  ==========  =========

Two earlier starts of tt-try2 and tt-sch-try2 stopped in the unit device's
deck and gave no figure: a loop variable named temp clashed with ngspice's
option of that name, and an operating point written alone repeats its one
vector as the scale, which the raw reader refuses. Commit b040b98 adds checks
and tests to 4b94f55 and changes no equation, and it gives the same figures.

8.5 Leakage at the hot end
--------------------------

The first model had the architecture's terms alone, with VG0 fitted on x and a
straight n(T) on x - z. It gave 0.872 mV at tt (run tt-try1), at 95 C, within
the row but with 13% left. The transistor reference rises by 1.08 mV from 105
to 125 C, and n(T) read from x - z lies 0.0027 above its straight line at
125 C, 0.19 mV of dVbe and 2 mV at Vref. The bend follows the
collector-substrate current of the npn13G2 card: a unit at the 10.4 nA of a
Q2 unit leaks 85 pA to the substrate at 125 C, 13 pA at 105 C and 0.8 pA at
70 C (tt, a deck outside the bench). The bend is the same on the schematic
core (leak0 = 5.5e-8 on both). On a 5 C sweep of x, z, vbg and Vref from the
deck of run tt-try1, refitted outside the bench, no choice of four fit
temperatures on that grid brought the first model below 0.69 mV, and a fit
that forced the model through vbg at four temperatures reached 0.42 mV only
with eta = 24 and TNF = 2.2e-3/K. The leakage term, with the card's
temperature law and one fitted share, brought the figure to 0.095 mV with
TNF = 1.65e-4/K. VG0 now comes from the unit device, which moved the figure
by about 0.02 mV in the same refit.

8.6 Bench run time
------------------

The first bench took 956 s at tt. Its operating points, started from the
nodesets of the 27 C state, failed the plain Newton attempt and ran gmin
stepping, 10 to 30 s each on the extracted core, so the 32 codes took 9.5
minutes, and a DC sweep over the four fit temperatures in 55 C steps took 5
minutes. A power-up transient takes 10 to 15 s, so the fit temperatures and
the codes are now read from power-ups, the codes are five, and the bench
takes 170 to 235 s a corner.

8.7 Sweep in a wrong state
--------------------------

A temperature sweep started right after a power-up transient at 125 C,
without nodesets, solved its first point at 1.41 V and then followed a state
about 20 mV low, within the 5% check (a deck outside the bench). Both DC
analyses of the bench start from the nodesets of the 27 C power-up, as the
trim bench's sweeps do, and a sweep in another state would show as a large
vref_error_mv.

8.8 Planted fault in the core
-----------------------------

The fault r2_one_unit_long (tests/faults/r2_one_unit_long.patch) draws R2
with six unit strips instead of five in the core's layout script, a slip in
one count. With the patch applied to a copy of commit 303d684 and the layout
rebuilt, ``signoff sim signoff/pentatrim.toml vref --corner tt -j 1`` on the
extracted core gave 1.0991 V at code 16 (-8.4%), so the row vref_typical
fails. The model bench stops on the same copy, because the power-up at 125 C
lies more than 5% from 1.2 V, so the fault shows in Vref and in that check,
never in model_agreement.

9. Power-down
=============

The pin en is a static CMOS input referred to vdd and vss. While en is high
or open the part works as before. While en is low the start-up holds the gate
line at vdd, so the mirror legs, the cascode bias and the output leg carry
nothing, the amplifier holds its tail, cascode and bias lines at their off
rails, the trickle of the start-up and the pulls and inverters of the trim
pins are cut, and sense is held at vss, the released state, in which the
hold branch carries nothing. A series pair of hv NMOS in output_filter holds
vref at vss. The only current left is that of the en pull-up, which flows
into the en driver.

The following table gives the states of the pin.

==============================  ===========================================
en                              State
==============================  ===========================================
High or open                    Enabled
Low                             Disabled, vref held at vss
Mid-supply through 1 Mohm       Enabled, en lifted to 2.87 V at tt
==============================  ===========================================

9.1 Enable input
----------------

The pull-up takes no bias, because en low cuts every bias branch and an open
en would then never rise. It is three 0.3u/10u PMOS diodes in series, about
10 nA at tt into an en held at vss and nothing once en is up (sections 3.18
and 3.19). It is too weak to follow a supply ramp, so a 10u x 10u
MIM from en to vdd lifts an open en with the supply, and a keeper XMEK
(0.3u/10u, gate on off) then holds it at vdd. The keeper is off while the
part is disabled, so it adds nothing to the off current. The 1 kohm driver
of the benches overrides it (en_pulse).

An en line at mid-supply through 1 Mohm lies above the input threshold, so
the keeper latches it high and the part is enabled. The keeper then sources
1.22 uA into the 1 Mohm at tt and 1.28 uA at fast_hot, and en sits at 2.87 V
and 3.06 V, far enough above the first inverter's threshold that the supply
current exceeds that of the idd bench by the keeper's current alone. The same state was reached when the line was first held
at vss through 1 Mohm and then moved to mid-supply at 100 us (a copy of the
en_mid deck outside the benches, at tt and fast_hot).

9.2 Enabling
------------

On en rising the part starts as from the zero-current state. The trickle
turns on with on, sense rises through its pull-up, and the start-up holds and
releases as after a power-up. The amplifier's tail and folding nodes start at
vss, where the disable switches held them, rather than near vdd as in the
startup_off bench. The start from en takes about as long as the start from
rest (36.1 against 35.2 us at tt, 42.8 against 42.7 us at fast_hot, benches
en_rise and startup_off).

9.3 Discharge switch
--------------------

While enabled the middle node of the pair sits at vdd, so the device on vref
has -1.2 V of VGS. An operating point of the pair alone at fast_hot, with
vref at 1.2 V, gives 0.047 pA into vref, against 15.9 pA for a single 1u/1u
switch with its gate on vss. Vref's DC output resistance is about 300 kohm,
so the shift is a few nanovolts.

9.4 Figures
-----------

The following table gives the figures of the power-down rows. Each comes from
``signoff sim signoff/pentatrim.toml BENCH --corner CORNER -j 1`` on the
extracted core with the other blocks schematic.

==========================================  ========  =========  ========  =================
Figure (bench)                              tt        slow_cold  fast_hot  Limit
==========================================  ========  =========  ========  =================
Supply current, en low (en_off)             10.1 nA   0.035 nA   47.0 nA   1 uA, 50 nA at tt
Largest Vref, en low (en_off)               2.6 nV    0.02 nV    1.8 uV    10 mV
Settling after en rises (en_rise)           36.1 us   34.6 us    42.8 us   100 us
Peak Vref after en rises (en_rise)          1.1993 V  1.2031 V   1.1936 V  1.32 V
Settling after a 2 us low pulse (en_pulse)  35.9 us   33.9 us    44.0 us   100 us
Peak Vref after the pulse (en_pulse)        1.1993 V  1.2031 V   1.1936 V  1.32 V
Settling, en open, 10 us ramp (en_open)     36.8 us   33.6 us    44.6 us   100 us
Settling, en open, 1 ms ramp (en_open)      0 us      0 us       0 us      100 us
Peak Vref, en open, both ramps (en_open)    1.1996 V  1.2033 V   1.1938 V  1.32 V
Supply current, en at mid-supply (en_mid)   36.4 uA   33.3 uA    39.3 uA   40 uA
Vref error, en at mid-supply (en_mid)       0.056%    0.258%     0.536%    3%
Largest VGS, en_rise and en_pulse           3.30 V    2.71 V     3.60 V    none
Largest VDS, en_rise and en_pulse           3.31 V    2.75 V     3.61 V    none
==========================================  ========  =========  ========  =================

On the 1 ms ramp Vref has settled before the supply reaches 2.7 V, which is
the reference time of the startup and en_open rows. The supply current at
mid-supply is that of the idd bench (35.16 uA at tt, 38.05 uA at fast_hot)
plus the keeper's current into the 1 Mohm, so at fast_hot it leaves 0.67 uA
of the 40 uA row. No row bounds the stress figures yet. They exceed the
supply by at most 47 mV (en_rise at slow_cold) and stay within 3.63 V at
every corner.


10. Supply ripple at large signal
=================================

The psr rows are small-signal. The project row ripple_shift bounds the shift
of mean Vref under 300 mVpp of square ripple with 2 ns edges at 100 kHz,
1 MHz and 10 MHz to 0.6 mV at every corner. The ripple bench powers the part
up at the ripple's mean supply and ripples it from 150 us, and ``measure
ripple`` compares the mean of vbg over the last whole periods with its mean
before the ripple.

10.1 Rectifying node
--------------------

The following table gives the ripple bench before the fix (``signoff sim
signoff/pentatrim.toml ripple --corner CORNER --at ripple_hz=F``, extracted
core, commit 79dc401).

==========  ==========  ============
Corner      Frequency   Shift
==========  ==========  ============
tt          10 MHz      -0.588 mV
slow_cold   10 MHz      -0.966 mV
fast_hot    10 MHz      -0.325 mV
slow_cold   1 MHz       -0.312 mV
==========  ==========  ============

The design bench ripple_nodes prints the mean shift of vbg, x, y, z and the
tap under the same ripple (``signoff sim signoff/pentatrim.toml
ripple_nodes --corner slow_cold``, 10 MHz). The loop held the tap on y within
a few microvolts, so the amplifier does not rectify. x fell by 0.15 mV and z
by half as much, so x - z, the PTAT voltage across the divider, fell by about
0.08 mV and reached vbg with the gain near R3/R2 of about 12. The figures of
commit be41133, before the fix, and of commit 8fa8428, after it, are given in
the following table.

==================  ==============  ==============
Mean shift          Commit be41133  Commit 8fa8428
==================  ==============  ==============
vbg                 -0.969 mV       -0.036 mV
x                   -0.1535 mV      -0.0108 mV
y                   -0.1458 mV      -0.0102 mV
z                   -0.0782 mV      -0.0078 mV
tap                 -0.1445 mV      -0.0087 mV
x - z               -0.0753 mV      -0.0030 mV
==================  ==============  ==============

Both Vbe nodes carry the ripple as a square of about 4 mVpp with spikes at
the edges. It enters through the drain junctions of the cascodes, whose
n-well is on vdd, and through the amplifier's tail, which the pair's gate
capacitance couples into y and the tap, and from the tap through the
divider into x. Q1 and Q2 turn a current ripple into a mean Vbe that falls
by about VT times half the square of its relative size. Q1 saw about four
times the ripple of Q2, whose node is fed through R2, so dVbe fell.

10.2 Fix
--------

Trial runs of the ripple bench at slow_cold and 10 MHz on copies of the
cells told the paths apart. 5 pF on the amplifier's tail cut the ripple on y
and the tap by eight but left x as it was, and halved the shift to -0.48 mV.
It would also delay the tail at start-up, which once made Vref overshoot to
1.6 V. 5 pF from x to vss alone turned the shift to +0.32 mV, because z then
rippled more than x. 5 pF on both x and z brought it to +0.016 mV, and 10 pF
on both to +0.046 mV.

The divider ends were first decoupled by XMCX and XMCZ, each a 60u/20u hv
PMOS gate on the node over an n-well on vss, in accumulation at the Vbe
levels (2.46 to 3.60 pF from 0.4 to 0.8 V at the three corners). With them
the ripple bench at 10 MHz gave -0.065 mV at slow_cold and -0.017 mV at
fast_hot. In the CI run of commit e28c38c, however, seven runs stalled
with "timestep too small" in the Q1 unit X496 on x (trimcode at fast_hot
during the power-up, the hot power-up of three trim parts) or failed their
operating point (en_off and en_rise at tt, the model bench's supply run at
slow_cold). The trimcode run at fast_hot, the en_off run at tt and the
model run at slow_cold pass with MIM capacitors in place of the PMOS gates,
so XMCX and XMCZ are now MIM capacitors of 45u x 45u, about 3 pF each (the
design bench end_cap gives their capacitance). The ripple bench at 10 MHz
and slow_cold then gives -0.053 mV.

10.3 Trim steps and the slower output pole
------------------------------------------

With the output pole near 13 kHz, the trimcode bench read steps of 0.1916
to 0.1997% at slow_cold and 0.1938 to 0.1994% at tt in the same CI run,
against 0.1955 to 0.1972% before. R_f is now near R3, so vbg as well as vref
settles with the output pole, about 12 us, and 100 us after the 37 mV jump
from code 15 to 16 vbg was still 26 uV short. The bench now holds each code
for 200 us. On the commit that follows that run, ``signoff sim
signoff/pentatrim.toml trimcode --corner CORNER`` gives steps of 0.19650 to
0.19655% at tt and 0.19546 to 0.19552% at slow_cold.

10.4 Bypass release stalled the solver
--------------------------------------

With the MIM capacitors, the trimcode bench at tt stopped with "timestep too
small" in X496 at 101.5 us, the end of the fast-settle timer. fast switched
within one solver step through the 1u-long XMFN and XMFP, so the bypass,
the core loop and the Q1 unit with its self-heating all changed at once,
as the start-up's release once did (section 3.14). XMFN and XMFP are now
0.3u/20u, and XCF, a MIM on fast, slows its edges. With XCF at 10u x 10u
the same run ended normally, and the trim bench ran its nominal part and 26
mismatch samples at tt (``--samples 26``), sample 26 among them, which had
stalled in its power-up at 125 C. The gate charge of the long
devices lifted fast 53 mV above vdd when the timer ended, and the startup
bench at fast_hot read 3.653 V of VDS on XMFN against the stress row's
3.63 V. XCF is therefore 26u x 26u, about 1 pF, and the same run reads
3.610 V.

11. Device changes that complete the circuit
============================================

The circuit is frozen at this point, and the blocks are drawn from it. The
following tables list every device whose size or connection changed since
commit 4e86b86, the state at the close of the specification, with the
section that gives the reason. The core (bandgap_core) did not change.

The error amplifier changed as follows (doc/notes/error_amp.rst).

=============  ===========================  ===========================  ================================
Device         Before                       After                        Reason
=============  ===========================  ===========================  ================================
XMP1, XMP2     400u/7u, ng=10               1000u/4u, ng=25              noise and offset of the pair
XMT            72u/4u, ng=18, 6.6 uA        88u/4u, ng=22, 14.4 uA       pair current
XMN0           40u/64u, ng=8                30u/48u, ng=6                one 5u/48u unit for every sink
XMN1, XMN2     40u/64u, ng=8                60u/48u, ng=12               half the tail plus the cascode
XMN3, XMN4     10u/5u                       8u/5u                        fold level margins
XMP3, XMP4     6u/15u                       4u/16u                       VSG follows the gate line
XMP5, XMP6     10u/5u                       30u/4u                       low VSD,sat
XMN5           4u/64u into vcp              5u/48u into vbp              tail bias unit
XMP8           6u/4u, source on vbp         1.8u/14u diode from vdd      vcp 0.3 V margin (T3)
XMN8           none                         5u/48u                       vcp branch
XMP9           4u/4u                        2u/4u                        half a unit into vcn
XMN6, XMN7     4u/4u, 3u/4u                 3u/4u, 2.25u/4u              fold level
XCC            MIM 150u x 150u, 33.8 pF     PMOS 600u/20u, ng=30         area, 48 to 53 pF
XRZ            none                         rppd 1u/19.4u, 5 kohm        zero near 0.6 MHz
XCB2           MIM 30u x 30u                MIM 20u x 25u                vcp charges within 2 us
XCN            none                         NMOS 10u/20u, 1 pF           start-up overshoot
XMK1, XMK2     none                         PMOS 1u/2u                   drain of the folding nodes
XMDB to XMD2   none                         seven 1u/1u switches         power-down
=============  ===========================  ===========================  ================================

The trim network changed as follows (doc/notes/trim.rst and section 10).

=============  ===========================  ===========================  ================================
Device         Before                       After                        Reason
=============  ===========================  ===========================  ================================
Divider        400 kohm, 4u segments        200 kohm, 8u segments        noise of the tap
XMS switches   0.3u/0.45u                   2u/0.45u                     noise of the on switches
XMIN, XMIP     0.3u/10u, 1u/10u             0.3u/30u, 1u/30u             crossover of a pin at vdd/2
XMBIAS1        gate on vss                  gate on off                  power-down
XMVIN, XMIO    none                         2u/1u, five 0.3u/1u          open pins while disabled
XMCX, XMCZ     none                         MIM 45u x 45u, about 3 pF    supply ripple (section 10)
=============  ===========================  ===========================  ================================

The start-up changed as follows (sections 3.18 to 3.20, 4.1 and 9).

=============  ===========================  ===========================  ================================
Device         Before                       After                        Reason
=============  ===========================  ===========================  ================================
XMPE           0.3u/100u, gate on vss       XMPE1 to XMPE3, 0.3u/10u     bias-free en pull-up
                                            diodes in series
XCE, XMEK      none                         MIM 10u x 10u, PMOS          open en on a ramp, keeper
                                            0.3u/10u
XMR            0.3u/600u                    XMR1 to XMR6, 0.3u/100u      drawable trickle
                                            in series
XMRS           none                         NMOS 1u/1u                   trickle cut while disabled
XMSD           none                         NMOS 0.3u/1u                 sense held while disabled
XMFN, XMFP     0.3u/1u, 0.6u/1u, input on   0.3u/20u, input expired,     fast-settle timer, slow edge
                                            XCF MIM 26u x 26u on fast
Timer          none                         XMTA1 to XMTA3, XMTS,        fast-settle bypass (P4)
                                            XCT, XMP4, XMN4, XMTK,
                                            XMTD, XMTU
=============  ===========================  ===========================  ================================

The output filter changed as follows (sections 4 and 9).

=============  ===========================  ===========================  ================================
Device         Before                       After                        Reason
=============  ===========================  ===========================  ================================
R_f            four rppd 1u/19.4u, 20 kohm  eight rppd 1u/97u, 200 kohm  output pole near 13 kHz
C_f            four NMOS 30u/30u            six NMOS 30u/30u             output pole
XMB            none                         NMOS 1u/1u                   bypass of R_f
XMV1, XMV2     none                         NMOS 1u/1u                   vref held at vss while disabled
XMVH           none                         PMOS 0.3u/1u                 middle node at vdd (P2)
=============  ===========================  ===========================  ================================
