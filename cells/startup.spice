* =============================================================================
* startup.spice   start-up that releases once the bipolars conduct
* =============================================================================

.subckt startup vdd vss en x gate on off fast

* -----------------------------------------------------------------------------
* Enable input
* -----------------------------------------------------------------------------
* An open en reads high. The pull-up takes no bias, because every bias branch
* is cut while disabled and an open en would then never rise. It is three
* 0.3u/10u PMOS diodes in series, about 10 nA at tt into an en held low and
* nothing once en is up. Every inner node carries the gate of the device
* above it. Where an inner node had no gate on it, it jumped to -2.4 V or
* 0.6 V above vdd at the edges of en.
XMPE1 pull1  pull1  vdd    vdd sg13_hv_pmos w=0.3u l=10u
XMPE2 pull2  pull2  pull1  vdd sg13_hv_pmos w=0.3u l=10u
XMPE3 en     en     pull2  vdd sg13_hv_pmos w=0.3u l=10u

* The pull-up is too weak to follow a supply ramp. XCE lifts an open en
* with the supply instead, and the keeper XMEK then holds it high. XMEK is
* off while disabled, so it adds nothing to the current drawn with en low,
* and it lifts an en held at mid-supply through 1 Mohm to the enabled state.
XCE   en   vdd  cap_cmim w=10u l=10u
XMEK  en   off  vdd  vdd sg13_hv_pmos w=0.3u l=10u

* While disabled the gate line is held at vdd, so every mirror leg and the
* amplifier carry no current.
XMEN1 off  en   vss  vss sg13_hv_nmos w=0.3u l=4u
XMEP1 off  en   vdd  vdd sg13_hv_pmos w=0.6u l=4u
XMEN2 on   off  vss  vss sg13_hv_nmos w=0.3u l=1u
XMEP2 on   off  vdd  vdd sg13_hv_pmos w=0.6u l=1u
XMEG  gate on   vdd  vdd sg13_hv_pmos w=1u   l=1u
* XCF and the long XMFN and XMFP slow the edges of fast. Switched within one
* solver step, the bypass stalled ngspice with a timestep too small in a Q1
* unit at the end of the timer.
XMFN  fast expired vss vss sg13_hv_nmos w=0.3u l=20u
XMFP  fast expired vdd vdd sg13_hv_pmos w=0.3u l=20u
XCF   fast vss     cap_cmim w=26u l=26u

* -----------------------------------------------------------------------------
* Conduction sensor
* -----------------------------------------------------------------------------
* A unit npn13G2 on Q1's base and emitter carries Q1's current over 24, about
* 70 nA at 27 C and 53 nA at -40 C. It must outpull a copy of the leg current
* over 400 and a fixed pull-up, so the node sense falls only once the bipolars
* take more than a few percent of the leg current. With the bipolars off, or
* with no current at all, the pull-up wins and sense stays high.
* selft=0 because self-heating stalls the solver at zero current
XQS   sense x vss vss npn13G2 selft=0

* 0.3u/86u is W/L over 400 of a mirror leg (28u/20u, ng=2), about 10 nA
XMS   sense gate vdd vdd sg13_hv_pmos w=0.3u l=86u

* The pull-up must be on with every other current at zero, so it is a copy of
* a trickle set by six 0.3u/100u NMOS in series with their gates on vdd, 75
* to 300 nA over the corners and the supply range, mirrored down by about
* 1/30 to 3 to 14 nA. A single weak device of that current would take a
* millisecond to charge its own channel, where this chain settles within a
* few microseconds. Each inner node of the chain carries the wire load of the
* drawn serpentine. XMRS cuts the trickle at the top of the chain while
* disabled, so the chain rests with every node at vss and every device on.
* Switched by its gates or at its foot, the chain threw its channel charge
* onto its inner nodes at each edge of en.
XMRS  trickle1 on       trickle2 vss sg13_hv_nmos w=1u   l=1u
XMR1  trickle2 vdd      trickle3 vss sg13_hv_nmos w=0.3u l=100u
XMR2  trickle3 vdd      trickle4 vss sg13_hv_nmos w=0.3u l=100u
XMR3  trickle4 vdd      trickle5 vss sg13_hv_nmos w=0.3u l=100u
XMR4  trickle5 vdd      trickle6 vss sg13_hv_nmos w=0.3u l=100u
XMR5  trickle6 vdd      trickle7 vss sg13_hv_nmos w=0.3u l=100u
XMR6  trickle7 vdd      vss      vss sg13_hv_nmos w=0.3u l=100u
XMD   trickle1 trickle1 vdd      vdd sg13_hv_pmos w=1u   l=1u
XMU   sense    trickle1 vdd      vdd sg13_hv_pmos w=0.3u l=7u

* While disabled the trickle is off and sense would float, so XMSD holds it
* at vss, the released state, in which the hold branch carries nothing.
XMSD  sense    off      vss      vss sg13_hv_nmos w=0.3u l=1u

* -----------------------------------------------------------------------------
* Release inverters
* -----------------------------------------------------------------------------
* hold is low and kick high while the start-up holds.
* sense moves slowly, so the first inverter is long to bound its crossover
* current while sense passes mid-supply
XMP1  hold  sense vdd vdd sg13_hv_pmos w=0.3u l=4u
XMN1  hold  sense vss vss sg13_hv_nmos w=0.3u l=4u

* 0.15 pF spreads the release over about a microsecond. Switched in the
* 0.3 us that the long inverter alone takes, the replica, the hold current
* and the npn collector all change within one solver step, and ngspice stops
* with a timestep too small at the 0.5 us steps of the power-up benches. The
* bottom plate is on vdd, so hold follows the rail and never rises above it.
XCH   hold  vdd cap_cmim w=10u l=10u

XMP2  kick  hold  vdd vdd sg13_hv_pmos w=0.3u l=4u
XMN2  kick  hold  vss vss sg13_hv_nmos w=0.3u l=4u
XMP3  done  kick  vdd vdd sg13_hv_pmos w=0.3u l=4u
XMN3  done  kick  vss vss sg13_hv_nmos w=0.3u l=4u

* -----------------------------------------------------------------------------
* Leg replica
* -----------------------------------------------------------------------------
* The hold limits VSG, not current. Four copies of a mirror leg, diode
* connected, carry four times the hold current, and while the start-up holds
* the transmission gate ties the gate line to their gate, so every leg carries
* the hold current however long the hold lasts. The gate carries only the
* amplifier's output current, so its drop is negligible. Each copy must stay
* equal to XM1 to XM4 of bandgap_core.
XMRL1 diode diode vdd vdd sg13_hv_pmos w=28u l=20u ng=2
XMRL2 diode diode vdd vdd sg13_hv_pmos w=28u l=20u ng=2
XMRL3 diode diode vdd vdd sg13_hv_pmos w=28u l=20u ng=2
XMRL4 diode diode vdd vdd sg13_hv_pmos w=28u l=20u ng=2
XMTN  diode kick  gate  vss sg13_hv_nmos w=2u   l=1u
XMTP  diode hold  gate  vdd sg13_hv_pmos w=2u   l=1u

* -----------------------------------------------------------------------------
* Hold current
* -----------------------------------------------------------------------------
* XMF holds a unit npn's Vbe across R_ref and sinks Vbe/R_ref from the
* replica, four times the hold current. The current follows the CTAT share
* Vbe/R1 of the leg, so R_ref of 9 units against R1 of 53 gives about 1.5
* times the CTAT current. That clears the release threshold (CTAT plus about
* 0.5 uA) at 125 C and stays under the leg current at -40 C: a hold that
* never ended would leave Vref between 0.70 V (fast_hot) and 1.12 V (ss,
* -40 C, 3.6 V). On release kick opens the path first and done then grounds
* the collector, by which time the npn has turned off; grounding a conducting
* npn's collector saturates it and stalls the solver.
XMIC  base2 trickle1 vdd vdd sg13_hv_pmos w=0.3u l=1u
XMCL  base2 done     vss vss sg13_hv_nmos w=0.3u l=1u
XQR   base2 emit vss vss npn13G2 selft=0
XMFS  diode kick  sink  vss sg13_hv_nmos w=2u l=1u
XMF   sink  base2 emit  vss sg13_hv_nmos w=8u l=2u
XRR1  emit  r1   vss rppd w=1u l=19.4u
XRR2  r1    r2   vss rppd w=1u l=19.4u
XRR3  r2    r3   vss rppd w=1u l=19.4u
XRR4  r3    r4   vss rppd w=1u l=19.4u
XRR5  r4    r5   vss rppd w=1u l=19.4u
XRR6  r5    r6   vss rppd w=1u l=19.4u
XRR7  r6    r7   vss rppd w=1u l=19.4u
XRR8  r7    r8   vss rppd w=1u l=19.4u
XRR9  r8    vss  vss rppd w=1u l=19.4u

* -----------------------------------------------------------------------------
* Gate line clamp
* -----------------------------------------------------------------------------
* Below about 2 V the amplifier output cannot sit above its folding node and
* drives the gate line to vss, and the legs then run far above their current.
* The follower XMCF keeps the gate line above a copy of the folding level
* plus about 0.15 V, set by a leg copy into two NMOS diodes, so the legs stay
* below their current until the amplifier regulates. At 2.7 V and above the
* gate line sits 0.4 V or more above the clamp, which is then off.
XMQ0  clamp gate  vdd   vdd sg13_hv_pmos w=0.3u l=86u
XMQ1  clamp clamp fold  vss sg13_hv_nmos w=0.3u l=20u
XMQ2  fold  fold  vss   vss sg13_hv_nmos w=0.3u l=48u
XMCF  vdd   clamp gate  vss sg13_hv_nmos w=10u  l=2u

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
XCW1  sense    vss cparasitic c=5f
XCW2  hold     vss cparasitic c=3f
XCW3  kick     vss cparasitic c=3f
XCW4  done     vss cparasitic c=3f
XCW5  trickle1 vss cparasitic c=5f
XCW6  diode    vss cparasitic c=10f
XCW7  sink     vss cparasitic c=3f
XCW8  base2    vss cparasitic c=5f
XCW9  emit     vss cparasitic c=10f
XCW10 clamp    vss cparasitic c=3f
XCW11 fold     vss cparasitic c=2f
XCW12 trickle2 vss cparasitic c=2f
XCW13 trickle3 vss cparasitic c=2f
XCW14 trickle4 vss cparasitic c=2f
XCW15 trickle5 vss cparasitic c=2f
XCW16 trickle6 vss cparasitic c=2f
XCW17 trickle7 vss cparasitic c=2f
XCW18 pull1    vss cparasitic c=2f
XCW19 pull2    vss cparasitic c=2f
XCW20 en       vss cparasitic c=10f

* -----------------------------------------------------------------------------
* Fast-settle timer
* -----------------------------------------------------------------------------
* armed sits at vdd, and fast is high, while the start-up holds, while the
* part is disabled and while the gate-line clamp conducts. After release a
* copy of the clamp's leg current (about 10 nA) discharges XCT, and once
* armed passes the threshold of XMP4 and XMN4, XMTK latches it at vss. The
* timer runs 70 to 80 us from release over the corners. XCT returns to vdd,
* so armed follows a rising supply and the timer starts from vdd after a dip.
XMTA1 armed   hold    vdd   vdd sg13_hv_pmos w=1u   l=1u
XMTA2 armed   on      vdd   vdd sg13_hv_pmos w=1u   l=1u
XMTA3 armed   clamped vdd   vdd sg13_hv_pmos w=2u   l=1u
XMTS  armed   fold    vss   vss sg13_hv_nmos w=0.3u l=48u
XCT   armed   vdd     cap_cmim w=18u l=18u
XMP4  expired armed   vdd   vdd sg13_hv_pmos w=0.6u l=4u
XMN4  expired armed   vss   vss sg13_hv_nmos w=0.3u l=4u
XMTK  armed   expired vss   vss sg13_hv_nmos w=0.3u l=4u

* Clamp detector. XMTD is a tenth of XMCF with the same VGS, so it conducts
* only with the clamp and pulls clamped below the weak pull-up, a copy of XMU.
XMTD  clamped clamp   gate  vss sg13_hv_nmos w=1u   l=2u
XMTU  clamped trickle1 vdd  vdd sg13_hv_pmos w=0.3u l=7u

XCW21 armed   vss cparasitic c=3f
XCW22 expired vss cparasitic c=3f
XCW23 clamped vss cparasitic c=3f

.ends startup
