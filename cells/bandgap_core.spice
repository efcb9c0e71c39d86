* =============================================================================
* bandgap_core.spice   current-summing bandgap core with cascoded mirrors
* =============================================================================

.subckt bandgap_core vdd vss gate x y z vbg ibias

* -----------------------------------------------------------------------------
* Bipolars and resistors
* -----------------------------------------------------------------------------
* Q1 is 24 and Q2 192 unit npn13G2 (1:8 by count), typed out in
* bandgap_core_units.spice. Each leg carries 1.6 to 1.8 uA through its
* bipolars, so a Q1 unit runs near 65 nA.
XQ1   x  vss        core_q1
XQ2   z  vss        core_q2
* R1a and R1b of 53 units (268 kohm) give the CTAT share Vbe/R1
XR1a  x  vss  vss   core_r1
XR1b  y  vss  vss   core_r1
* R2 of 5 units (25.3 kohm) sets the PTAT current alpha*dVbe/R2 near 1.7 uA.
* The long R2 puts the tap near alpha = 0.85, where an amplifier offset
* reaches vbg with a gain of about R3/R2 = 12, not the 18 of a 3-unit R2.
XR2   y  z    vss   core_r2
* R3 of 61 units: R3/R1 = 61/53 scales the zero-TC voltage up to 1.200 V
XR3   vbg vss vss   core_r3

* -----------------------------------------------------------------------------
* Mirror legs
* -----------------------------------------------------------------------------
* The leg ratios are the largest non-PTAT error of the core, so the legs are
* long: at a fixed W/L the current mismatch falls as 1/L. 28u/20u in two
* 14u fingers keeps the W/L and VSG (1.12 V at 3.9 uA) of a 14u/10u leg and
* halves its mismatch to about 0.08% (Vth sigma 0.19 mV, gm/Id near 4.2).
XM1   d1  gate vdd vdd  sg13_hv_pmos w=28u l=20u ng=2
XM2   d2  gate vdd vdd  sg13_hv_pmos w=28u l=20u ng=2
XM3   d3  gate vdd vdd  sg13_hv_pmos w=28u l=20u ng=2
XM4   d4  gate vdd vdd  sg13_hv_pmos w=28u l=20u ng=2

* Cascodes hold every mirror drain at the same VSD, so the copy ratio no
* longer moves with the supply or with the output leg sitting at 1.2 V.
* 14u/2u in two 7u fingers runs near VSG 1.08 V and leaves 0.48 to 0.71 V
* across each mirror device, 0.21 V or more above its saturation voltage.
XMC1  x     vcas d1 vdd  sg13_hv_pmos w=14u l=2u ng=2
XMC2  y     vcas d2 vdd  sg13_hv_pmos w=14u l=2u ng=2
XMC3  vbg   vcas d3 vdd  sg13_hv_pmos w=14u l=2u ng=2
XMC4  ibias vcas d4 vdd  sg13_hv_pmos w=14u l=2u ng=2

* -----------------------------------------------------------------------------
* Cascode bias
* -----------------------------------------------------------------------------
* A quarter-size copy of the leg current, uncascoded because its error only
* shifts vcas, is turned round by an NMOS mirror and sunk from a weak
* diode-connected PMOS. vcas then sits one weak VSG below vdd and follows the
* rail at high frequency through the diode and the capacitor to vdd.
XM5   d5   gate vdd  vdd  sg13_hv_pmos w=7u   l=20u
XMN5  d5   d5   vss  vss  sg13_hv_nmos w=2u   l=8u
XMN6  vcas d5   vss  vss  sg13_hv_nmos w=2u   l=8u
* 1u/14u: a twentieth of the mirror's W/L at a quarter of its current, so its
* VSG (1.65 V) exceeds a cascode's by about 0.55 V
XMB   vcas vcas vdd  vdd  sg13_hv_pmos w=1u   l=14u
XCB   vdd  vcas      cap_cmim w=20u l=20u

.ends bandgap_core
