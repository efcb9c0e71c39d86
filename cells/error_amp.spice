* =============================================================================
* error_amp.spice   folded-cascode error amplifier, Cc to vdd
* =============================================================================

.subckt error_amp vdd vss inp inn out ibias on off

* -----------------------------------------------------------------------------
* Input pair and tail
* -----------------------------------------------------------------------------
* The pair sits in its own n-well tied to the tail node, so its VSG carries no
* body effect and the tail keeps about 1.2 V of VSD at 2.7 V and -40 C.
* The pair's thermal noise and offset lead the amplifier's share at vref, so
* the pair is wide for gm/Id and large for Vth matching.
XMP1  fold1  inp    tail   tail  sg13_hv_pmos w=1000u l=4u ng=25  $ 4000 um2 for 0.11 mV of offset, W/L 250 keeps gm/Id near 21 at 7 uA
XMP2  fold2  inn    tail   tail  sg13_hv_pmos w=1000u l=4u ng=25  $ matched to XMP1
XMT   tail   vbp    vdd    vdd   sg13_hv_pmos w=88u  l=4u   ng=22  $ 22 units of XMP7, 14.4 uA at tt

* -----------------------------------------------------------------------------
* Folding sinks and NMOS cascodes
* -----------------------------------------------------------------------------
* Each sink carries half the tail plus 0.6 uA for its cascode branch. The
* sinks keep the current density of XMN0, so the fold level leaves them
* 0.19 V of VDS margin at fast_hot as before.
XMN1  fold1  ibias  vss    vss   sg13_hv_nmos w=60u  l=48u  ng=12  $ 12 units of XMN0's 6, 7.8 uA, 2880 um2 for 0.05 mV
XMN2  fold2  ibias  vss    vss   sg13_hv_nmos w=60u  l=48u  ng=12  $ matched to XMN1
XMN3  mirror vcn    fold1  vss   sg13_hv_nmos w=8u   l=5u          $ VGS sets the fold level, pair and sinks near 0.16 and 0.19 V of margin at fast_hot
XMN4  out    vcn    fold2  vss   sg13_hv_nmos w=8u   l=5u          $ matched to XMN3
* With no bias current (a dip or an unpowered core) the tail and folding
* nodes float up to vdd and drained at only the 1.2 uA of sink excess, which
* took 50 to 80 us. XMK1 and XMK2 clamp each folding node to one VSG above
* vcn, and are off by 0.66 V or more in normal operation.
XMK1  fold1  vcn    vss    vdd   sg13_hv_pmos w=1u   l=2u          $ small, as it drains the nodes with VSG near vdd
XMK2  fold2  vcn    vss    vdd   sg13_hv_pmos w=1u   l=2u          $ as XMK1

* -----------------------------------------------------------------------------
* PMOS load
* -----------------------------------------------------------------------------
* Wide-swing cascode mirror. The mirror gate is taken at the drain of XMP5,
* so XMP3 and XMP4 run at equal VSD.
XMP3  load1  mirror vdd    vdd   sg13_hv_pmos w=4u   l=16u         $ near the current density of the core's legs, so its VSG follows the gate line
XMP4  load2  mirror vdd    vdd   sg13_hv_pmos w=4u   l=16u         $ matched to XMP3
XMP5  mirror vcp    load1  vdd   sg13_hv_pmos w=30u  l=4u          $ wide for a low VSD,sat, 0.10 to 0.16 V
XMP6  out    vcp    load2  vdd   sg13_hv_pmos w=30u  l=4u          $ matched to XMP5

* -----------------------------------------------------------------------------
* Bias from ibias
* -----------------------------------------------------------------------------
* The NMOS bias devices are built from one 5u/48u unit, 0.65 uA at tt.
XMN0  ibias  ibias  vss    vss   sg13_hv_nmos w=30u  l=48u  ng=6   $ sinks the 3.9 uA from the core at VGS near 0.95 V
XMN5  vbp    ibias  vss    vss   sg13_hv_nmos w=5u   l=48u         $ one unit for the tail bias
XMP7  vbp    vbp    vdd    vdd   sg13_hv_pmos w=4u   l=4u          $ bias unit of the tail
XMP9  vcn    vbp    vdd    vdd   sg13_hv_pmos w=2u   l=4u          $ half a tail unit into the vcn stack
* Two diodes in series put the folding nodes at 0.77 V cold and 0.56 V hot.
* The level falls with temperature, as the headroom under the pair does.
XMN6  vcn    vcn    stack  vss   sg13_hv_nmos w=3u   l=4u          $ top diode
XMN7  stack  stack  vss    vss   sg13_hv_nmos w=2.25u l=4u         $ bottom diode, sets the fold level
* vcp sits one weak VSG below vdd. The diode's overdrive exceeds that of
* XMP5 and XMP6 by their body effect plus a VSD of 0.34 to 0.50 V for XMP3
* and XMP4, and it rises with temperature as their VSD,sat does.
XMN8  vcp    ibias  vss    vss   sg13_hv_nmos w=5u   l=48u         $ one unit
XMP8  vcp    vcp    vdd    vdd   sg13_hv_pmos w=1.8u l=14u         $ W/L 1/8, VSG near 1.25 V

* -----------------------------------------------------------------------------
* Compensation and bias decoupling
* -----------------------------------------------------------------------------
* Cc goes to vdd, so the gate line follows the supply above the loop
* bandwidth. Cc is the gate of a PMOS with source, drain and n-well on vdd,
* inverted at the gate line's VSG of 1.0 to 1.2 V. While the part is off the
* gate line sits at vdd and Cc falls to its depletion value.
XCC   vdd    ccg    vdd    vdd   sg13_hv_pmos w=600u l=20u  ng=30  $ 12,000 um2, 48 to 53 pF inverted, 1.5 times the old MIM for the larger pair gm
* XRZ puts a zero near 0.6 MHz, under the lag of the pair's gate
* capacitance on the tap. Without it the phase margin is 54 deg at
* slow_cold, with it 66 deg.
XRZ   out    ccg    vss    rppd w=1u l=19.4u                       $ one rppd unit, 5 kohm
* Each MIM has its top plate (PLUS) on the signal node and its bottom plate,
* with the substrate capacitance, on vdd. Without XCB1 and XCB2 the tail VSG
* moves with the supply above 0.3 MHz and the reference loses 13 to 16 dB of
* supply rejection near 0.7 MHz.
XCB1  vbp    vdd    cap_cmim w=30u  l=30u                          $ 1.35 pF, in parallel with the gate capacitance of XMT
XCB2  vcp    vdd    cap_cmim w=20u  l=25u                          $ 0.75 pF, charged by XMN8 within 2 us at start
* The NMOS cascodes must conduct only once the tail and vcp are up. If vcn
* comes first, the sinks pull the gate line down through XMN4 while the load
* is still off, and Vref overshot to 1.5 V at slow_cold on the 10 us ramp.
XCN   vss    vcn    vss    vss   sg13_hv_nmos w=10u  l=20u         $ 1 pF, vcn rises over about 5 us

* -----------------------------------------------------------------------------
* Power-down
* -----------------------------------------------------------------------------
* While disabled (on at vss, off at vdd) every bias line is held at its off
* rail and the tail and folding nodes at vss. Each switch then has no VDS,
* and while enabled each sits at VGS = 0.
XMDB  vbp    on     vdd    vdd   sg13_hv_pmos w=1u   l=1u          $ carries no current, so it is small
XMDC  vcp    on     vdd    vdd   sg13_hv_pmos w=1u   l=1u          $ as XMDB
XMDI  ibias  off    vss    vss   sg13_hv_nmos w=1u   l=1u          $ as XMDB
XMDN  vcn    off    vss    vss   sg13_hv_nmos w=1u   l=1u          $ as XMDB
XMDT  tail   off    vss    vss   sg13_hv_nmos w=1u   l=1u          $ as XMDB
XMD1  fold1  off    vss    vss   sg13_hv_nmos w=1u   l=1u          $ as XMDB
XMD2  fold2  off    vss    vss   sg13_hv_nmos w=1u   l=1u          $ as XMDB

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
* The input and folding nets run across both 1000 um pair devices.
XCW1  inp    vss    cparasitic c=30f
XCW2  inn    vss    cparasitic c=30f
XCW3  tail   vss    cparasitic c=40f
XCW4  fold1  vss    cparasitic c=30f
XCW5  fold2  vss    cparasitic c=30f
XCW6  out    vss    cparasitic c=15f
XCW7  mirror vss    cparasitic c=10f
XCW8  load1  vss    cparasitic c=5f
XCW9  load2  vss    cparasitic c=5f
XCW10 ibias  vss    cparasitic c=20f
XCW11 vbp    vss    cparasitic c=15f
XCW12 vcp    vss    cparasitic c=15f
XCW13 vcn    vss    cparasitic c=15f
XCW14 stack  vss    cparasitic c=5f
XCW15 ccg    vss    cparasitic c=20f

.ends error_amp
