.. ============================================================================
.. error_amp.rst   error amplifier rework, figures and failures
.. ============================================================================

=========================
Error amplifier rework
=========================

1. Design
=========

The amplifier stays a PMOS-input folded cascode biased from ibias, with its
compensation capacitor returned to vdd. Five changes were made to it
(cells/error_amp.spice, commit d319054).

* The tail carries 14.4 uA at tt instead of 6.6 uA, and the input pair is
  1000u/4u (W/L 250, gm/Id near 21) instead of 400u/7u. The folding sinks
  are 12 units of a 5u/48u device against 6 in XMN0, at the old current
  density, so their VDS margin is unchanged.
* vcp comes from its own weak PMOS diode (XMP8) instead of a diode stacked
  under the tail bias, so every cascode keeps 0.3 V of margin.
* Cc is the gate of a 600u/20u hv PMOS (12,000 um2) with source, drain and
  n-well on vdd, with 5 kohm of rppd (XRZ) in series for a zero near 0.6 MHz.
* Seven switches on the ports on and off hold the bias lines at their off
  rails and the tail and folding nodes at vss while the part is disabled.
* The NMOS cascode gate vcn carries 1 pF (XCN), so it rises after the tail
  and vcp at start-up, and two PMOS clamps (XMK1, XMK2) keep the folding
  nodes within one VSG of vcn when the amplifier has no bias current.

The following table gives the working point at tt from error_amp_open
(``signoff sim signoff/pentatrim.toml error_amp_open --corner tt``, commit
4bda0aa, schematic amplifier, no core).

=====================================  ===========  ===========
Figure                                 Before       After
=====================================  ===========  ===========
Tail current                           7.7 uA       14.4 uA
Cascode branch current                 0.46 uA      0.61 uA
Amplifier supply current               9.5 uA       17.2 uA
Input offset, sigma over 100 samples   0.143 mV     0.122 mV
DC gain                                125.7 dB     124.3 dB
=====================================  ===========  ===========

The "before" column is the same bench at commit 639bebd, which fed 4.33 uA
of ibias where the core now gives 3.90 uA. The offset is that of the
``--samples 100`` runs at tt (commit d319054 for the new cell). At a gain
near 13 it is 1.6 mV at vref, against 1.9 mV before. Split over 100 samples
with the kit's mismatch kept on one group of amplifier devices, the pair
gives 0.11 mV, the sinks 0.05 mV and the load 0.02 mV (uncommitted copies of
the cell with mm_ok=0 on the other devices).

The trim bench ran over 30 samples at tt on the schematic with the kit's
mismatch kept on the amplifier alone (``python3 -m trim.mismatch_groups
error_amp``, then ``signoff sim build/mismatch/error_amp/pentatrim.toml trim
--corner tt --schematic --samples 30``, commit 4bda0aa). The untrimmed Vref
has a sigma of 2.24 mV and the trimmed TC runs from 5.8 to 18.0 ppm/C,
against 2.48 mV and 6.0 to 20.4 ppm/C for the old amplifier (design notes,
section 6.3).

The whole reference draws 35.2 uA at tt on the extracted core (idd bench,
commit d319054), against 26.6 uA before (CI run of commit 40fada9).

2. Noise
========

The noise bench and the noise_shares bench ran at fast_hot before (commit
639bebd) and after (commit d319054 for the noise bench, 4bda0aa for the
shares, the same cell). The following table gives the output noise from
1 Hz to 5 MHz and the amplifier's share of its power.

==================================  ===========  ===========
Figure                              Before       After
==================================  ===========  ===========
noise bench, extracted core         193.5 uVrms  189.8 uVrms
noise_shares total, schematic       193.2 uVrms  189.6 uVrms
Amplifier share of the power        27.0%        13.9%
Amplifier part                      100.4 uVrms  70.7 uVrms
Input pair                          19.3%        10.0%
Folding sinks                       6.4%         2.9%
Load and cascodes                   1.2%         0.3%
Bias lines and XRZ                  0.1%         0.7%
==================================  ===========  ===========

The amplifier's noise power fell by half. The total fell by less, because the
trim path and the core lead it (60% and 37% of the power after).

3. Cascode bias and margins
===========================

The old vcp sat 0.35 V low because of XMP8's body effect, so XMP5 ran
0.025 V into triode at tt. XMP8 is now a single diode from vdd, W/L 1/8 at
0.65 uA. Its overdrive rises with temperature as the VSD,sat of the load
devices does, so their VSD runs from 0.34 V cold to 0.50 V hot.

The margin is VDS - VDSsat as PSP reports it. Both amplifier benches print
``least_margin_v`` over every device, the line ``least margin on DEVICE``
and ``cascode_margin_v`` over XMP5, XMP6, XMN3 and XMN4
(benches/common/amp_margins.sp). The power-down switches, the clamps and the
two MOS capacitors are left out. The following table gives the figures of
error_amp_open (commit 4bda0aa, schematic amplifier) and of error_amp_loop
(commit 4bda0aa, extracted core), each with ``--corner CORNER [--at ...]``
as in design notes, section 7.1.

=========================  ==========  ==========  ==========  ==========
Setting                    Cascodes,   Least,      Cascodes,   Least,
                           open, V     open, V     loop, V     loop, V
=========================  ==========  ==========  ==========  ==========
tt                         0.561       0.107       0.561       0.107
slow_cold                  0.613       0.088       0.644       0.084
fast_hot                   0.332       0.137       0.336       0.144
ss, -40 C, 3.6 V           0.709       0.095       0.707       0.091
ff, -40 C, 2.7 V           0.608       0.088       0.610       0.093
ff, 125 C, 2.7 V           0.347       0.127       0.351       0.134
ss, 125 C, 2.7 V           0.458       0.127       0.453       0.121
=========================  ==========  ==========  ==========  ==========

The least device is XMP3 at every setting. Read from the same operating
points of error_amp_open, the pair keeps 0.166 V and the sinks 0.189 V or
more (fast_hot and ff, 125 C, 2.7 V). Over 100 mismatch
samples at tt the cascodes keep 0.467 V and XMP3 0.050 V.

error_amp_open now takes its gate-line target from a diode-connected copy of
a mirror leg fed with the leg current, so the target follows the process
corner as well as temperature. It lies within 0.03 V of the gate line of
error_amp_loop at the seven settings.

4. Compensation capacitor
=========================

Cc is 12,000 um2 of hv PMOS gate against 22,500 um2 for the old 33.8 pF
MIM. error_amp_open prints its capacitance at the working point
(``cc_pf``) and at VSG = 0 on a disabled copy (``cc_off_pf``). The following
table gives both (commit 4bda0aa).

=========================  ============  ============
Setting                    Inverted, pF  At VSG 0, pF
=========================  ============  ============
tt                         50.7          21.2
slow_cold                  49.5          20.7
fast_hot                   51.8          21.9
ss, 125 C, 2.7 V           48.4          21.6
ff, -40 C, 2.7 V           53.1          20.9
=========================  ============  ============

At slow_cold the gate line sits 1.17 V below vdd against a PMOS threshold of
0.80 V, so Cc is inverted there as well. Through the start-up the gate line
starts at vdd and Cc at about 21 pF, and the start-up rows of section 6 are
met with it.

5. Power-down
=============

While the part is disabled (on at vss, off at vdd), XMDB and XMDC hold vbp
and vcp at vdd, XMDI holds ibias at vss and XMDN holds vcn at vss, so no
bias is left half on. XMDT, XMD1 and XMD2 hold the tail and both folding
nodes at vss. Each switch is 1u/1u and sits at zero VDS while on.

error_amp_open's disabled copy reads the amplifier's current with en low
(``off_idd_na``, commit 4bda0aa): 0.019 nA at tt, 0.002 nA at slow_cold,
2.9 nA at fast_hot, 1.5 nA at ff, 125 C, 2.7 V and 0.61 nA at ss, 125 C,
2.7 V.

The power-down mode of the whole reference, with its benches and figures, is
described in the design notes, section 9.

6. Rows on the extracted core
=============================

Each row bench ran with ``signoff sim signoff/pentatrim.toml BENCH --corner
CORNER -j 1`` on commit d319054. The following table gives the worst figure
of each row at each corner.

==================  ===========  ===========  ===========  ============
Row                 tt           slow_cold    fast_hot     Limit
==================  ===========  ===========  ===========  ============
phase_margin        65.4 deg     61.8 deg     68.5 deg     at least 50
psr_dc              -108.2 dB    -102.7 dB    -86.4 dB     at most -55
psr_band            -50.2 dB     -47.9 dB     -51.1 dB     at most -25
vref_corners        0.113%       0.387%       0.306%       at most 3%
startup             34.5 us      29.8 us      42.2 us      at most 100
startup_peak        1.2014 V     1.2047 V     1.1964 V     at most 1.32
startup_off         34.0 us      32.6 us      42.2 us      at most 100
startup_off_peak    1.2014 V     1.2046 V     1.1963 V     at most 1.32
startup_dip         27.8 us      28.2 us      33.4 us      at most 100
startup_dip_peak    1.2014 V     1.2046 V     1.1963 V     at most 1.32
supply_current      35.2 uA                                at most 40
==================  ===========  ===========  ===========  ============

error_amp_loop on the extracted core gives a phase margin of 70.1, 66.6 and
73.5 deg at tt, slow_cold and fast_hot and 64.9 to 75.3 deg at the four
crossings (commit 4bda0aa). With the planted fault cc_to_vss applied to a
copy of the tree, the psr bench gives +0.82, -0.11 and +2.09 dB in band at
tt, slow_cold and fast_hot, so psr_band still catches it. The model bench
gives 0.096, 0.091 and 0.099 mV for model_agreement at the three corners
(at most 1 mV, commit 4bda0aa).

7. Design failures
==================

Each run of this section was made with ``signoff sim`` on an uncommitted
variant of the cell, from a copy of the worktree at commit 60b154e, on the
schematic unless stated.

7.1 Phase margin with twice the pair gm
---------------------------------------

With 34 pF of PMOS Cc and no series resistor, error_amp_loop gave 45.9 deg
at slow_cold and 45.6 deg at ff, -40 C, 2.7 V, with the unity-gain frequency
doubled to 0.15 MHz at tt. The lag is that of the pair's 7 pF of gate
capacitance on the tap's source resistance. A 15 kohm series resistor raised
it to 69 deg, but the wider closed-loop bandwidth carried more of every
in-loop source past the output pole, and the noise bench gave 196.6 uVrms at
fast_hot against 193.8 before. Cc of 51 pF with 5 kohm gives 66 deg and
190.1 uVrms. Cc of 68 pF with 2.5 kohm gave 65 to 67 deg and 183.3 uVrms
at 16,000 um2, and was not kept for its area.

7.2 Helper amplifier of error_amp_loop
--------------------------------------

At ff, -40 C, 2.7 V the first, helped solution of error_amp_loop converged
with the gate line at 12.6 kV, and the second landed in the zero-current
state. The helper's output is now bounded to the rails by a tanh (commit
60b154e). The same commit sets the bench's divider to the code 16 tap
(alpha 0.854), which gives vbg of 1.2017 V at tt where alpha 0.585 gave
0.980 V.

7.3 Offset of a shorter pair
----------------------------

An 800u/3.5u pair (2800 um2) gave an offset sigma of 0.157 mV over 100
samples at tt against 0.143 mV before, 0.141 mV of it from the pair. At
1000u/4u (4000 um2) the pair gives 0.107 mV and the amplifier 0.122 mV.

7.4 Stacked cascode bias
------------------------

A triode device under a replica of XMP5 (the usual wide-swing bias) gave
XMP3 a VSD of 0.51 V at slow_cold and 0.76 V at fast_hot, which left XMP5
0.074 V of margin at fast_hot. The single weak diode gives 0.34 to 0.50 V.

7.5 Overshoot at start-up
-------------------------

On the 10 us ramp at slow_cold Vref peaked at 1.521 V (1.49 V without XRZ).
Once ibias flowed the sinks came on at once, while the tail and vcp waited
for their bias capacitors to charge. vcn rose with the tail bias, so XMN4
pulled the gate line down with the full sink current while the load was
still off. From en rising Vref peaked at 1.676 V at slow_cold for the same
reason. One unit for XMN8 and 0.75 pF for XCB2 bring vcp up within 2 us, and
1 pF on vcn delays the NMOS cascodes by about 5 us. The peak is then the
final value at every corner. A capacitor on the tail to vss made the peak
worse (1.59 and 1.64 V for 3 and 5 pF), since it delays the tail further.

7.6 Pair n-well on vdd
----------------------

With the pair's n-well on vdd the tail step no longer couples into the
inputs and the start-up peak at slow_cold was 1.2046 V. The pair's gate to
n-well capacitance then couples the supply into y and the tap, and the psr
bench gave -4.1 dB in band at tt. The well stays on the tail.

7.7 Slow drain from the zero-current state
------------------------------------------

In the startup_off bench the tail and folding nodes start near vdd and drain
at the 1.2 uA of sink excess, about 0.03 V/us. The bench took 82.3 us at tt, 51.4 us at slow_cold and 60.2 us
at fast_hot. The clamps XMK1 and XMK2 bring these to 34.0, 32.6 and 42.2 us
on the extracted core (section 6).

8. Not covered
==============

The trim bench with mismatch on every device, the start-up over mismatch
samples and the trim lot were not run on this cell.
