* =============================================================================
* error_amp.spice   folded-cascode error amplifier, Cc to vdd
* =============================================================================

.subckt error_amp vdd vss inp inn out ibias on off

* -----------------------------------------------------------------------------
* Input pair and tail
* -----------------------------------------------------------------------------
* The pair sits in its own n-well tied to the tail node, so its VSG carries no
* body effect and the tail keeps about 1.2 V of VSD at 2.7 V and -40 C.
* The pair's offset reaches vbg with a gain near 14 and leads the errors of
* the amplifier, so the pair is long as well as wide.
XMP1  fold1  inp    tail   tail  sg13_hv_pmos w=400u l=7u   ng=10  $ 2800 um2 for 0.12 mV pair offset and low 1/f, gm/Id near 18
XMP2  fold2  inn    tail   tail  sg13_hv_pmos w=400u l=7u   ng=10  $ matched to XMP1
XMT   tail   vbp    vdd    vdd   sg13_hv_pmos w=72u  l=4u   ng=18  $ 18 bias units give 6.6 uA, W/L 18 keeps VSD,sat near 0.16 V

* -----------------------------------------------------------------------------
* Folding sinks and NMOS cascodes
* -----------------------------------------------------------------------------
* Each sink carries half the tail plus 0.59 uA for its cascode branch. The
* fold level leaves the sinks 0.18 V of VDS margin at fast_hot, so their
* overdrive cannot rise; their offset is cut by area alone.
XMN1  fold1  ibias  vss    vss   sg13_hv_nmos w=40u  l=64u  ng=8   $ 1:1 copy of XMN0, 2560 um2 for 0.14 mV, VDS,sat 0.31 V
XMN2  fold2  ibias  vss    vss   sg13_hv_nmos w=40u  l=64u  ng=8   $ matched to XMN1
XMN3  mirror vcn    fold1  vss   sg13_hv_nmos w=10u  l=5u          $ W/L 2 at 0.59 uA, VDS,sat 0.13 V, long enough for gm*ro near 100
XMN4  out    vcn    fold2  vss   sg13_hv_nmos w=10u  l=5u          $ matched to XMN3

* -----------------------------------------------------------------------------
* PMOS load
* -----------------------------------------------------------------------------
* Wide-swing cascode mirror. The mirror gate is taken at the drain of XMP5,
* so XMP3 and XMP4 run at equal VSD.
XMP3  load1  mirror vdd    vdd   sg13_hv_pmos w=6u   l=15u         $ 90 um2 and VSD,sat 0.25 V, so its gm adds little noise or offset
XMP4  load2  mirror vdd    vdd   sg13_hv_pmos w=6u   l=15u         $ matched to XMP3
XMP5  mirror vcp    load1  vdd   sg13_hv_pmos w=10u  l=5u          $ W/L 2, VSD,sat 0.16 V leaves room for out at vdd - 1.07 V
XMP6  out    vcp    load2  vdd   sg13_hv_pmos w=10u  l=5u          $ matched to XMP5

* -----------------------------------------------------------------------------
* Bias from ibias
* -----------------------------------------------------------------------------
XMN0  ibias  ibias  vss    vss   sg13_hv_nmos w=40u  l=64u  ng=8   $ sinks the 3.9 uA from the core at VGS near 0.95 V
XMN5  vcp    ibias  vss    vss   sg13_hv_nmos w=4u   l=64u         $ a tenth of XMN0, 0.37 uA for vbp and vcp
XMP7  vbp    vbp    vdd    vdd   sg13_hv_pmos w=4u   l=4u          $ bias unit of the tail
* XMP8 stacks under the tail diode, so vcp follows vdd. Its bulk stays at vdd
* on purpose, because the body effect is what places vcp 1.6 to 2.2 V below
* vdd.
XMP8  vcp    vcp    vbp    vdd   sg13_hv_pmos w=6u   l=4u          $ sized with body effect for 0.35 to 0.67 V of VSD margin on XMP4
XMP9  vcn    vbp    vdd    vdd   sg13_hv_pmos w=4u   l=4u          $ one tail unit, 0.37 uA into the vcn stack
* Two diodes in series put the folding nodes at 0.76 V cold and 0.56 V hot.
* The level falls with temperature, as the headroom under the pair does.
XMN6  vcn    vcn    stack  vss   sg13_hv_nmos w=4u   l=4u          $ top diode, near the density of XMN3
XMN7  stack  stack  vss    vss   sg13_hv_nmos w=3u   l=4u          $ bottom diode, sets the fold level

* -----------------------------------------------------------------------------
* Compensation and bias decoupling
* -----------------------------------------------------------------------------
* Cc goes to vdd, so the gate line follows the supply above the loop
* bandwidth. Each MIM has its top plate (PLUS) on the signal node and its
* bottom plate, with the substrate capacitance, on vdd.
XCC   out    vdd    cap_cmim w=150u l=150u                         $ 33.8 pF, loop near 0.07 MHz with 69 deg of margin or more and -35 dB supply rejection to 10 MHz
* The tail and cascode gates are held to vdd as well. Without XCB1 and XCB2
* the tail VSG moves with the supply above 0.3 MHz and the reference loses
* 13 to 16 dB of supply rejection near 0.7 MHz.
XCB1  vbp    vdd    cap_cmim w=30u  l=30u                          $ 1.35 pF, in parallel with the gate capacitance of XMT
XCB2  vcp    vdd    cap_cmim w=30u  l=30u                          $ 1.35 pF, the same for the PMOS cascode gates

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
* The input and folding nets run across both 400 um pair devices.
XCW1  inp    vss    cparasitic c=20f
XCW2  inn    vss    cparasitic c=20f
XCW3  tail   vss    cparasitic c=30f
XCW4  fold1  vss    cparasitic c=20f
XCW5  fold2  vss    cparasitic c=20f
XCW6  out    vss    cparasitic c=15f
XCW7  mirror vss    cparasitic c=10f
XCW8  load1  vss    cparasitic c=5f
XCW9  load2  vss    cparasitic c=5f
XCW10 ibias  vss    cparasitic c=15f
XCW11 vbp    vss    cparasitic c=15f
XCW12 vcp    vss    cparasitic c=15f
XCW13 vcn    vss    cparasitic c=15f
XCW14 stack  vss    cparasitic c=5f

.ends error_amp
