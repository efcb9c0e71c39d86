* =============================================================================
* bandgap_core.spice   current-summing bandgap core with cascoded mirrors
* =============================================================================

.subckt bandgap_core vdd vss gate x y z vbg ibias

* -----------------------------------------------------------------------------
* Bipolars and resistors
* -----------------------------------------------------------------------------
* Q1 is 24 and Q2 192 unit npn13G2 (1:8 by count), typed out in
* bandgap_core_units.spice. Each leg carries about 2 uA through its bipolars,
* so a Q1 unit runs near 80 nA.
XQ1   x  vss        core_q1
XQ2   z  vss        core_q2
* R1a and R1b of 48 units (244 kohm) give the CTAT share Vbe/R1
XR1a  x  vss  vss   core_r1
XR1b  y  vss  vss   core_r1
* R2 of 3 units (15.2 kohm) sets the PTAT current alpha*dVbe/R2 near 2 uA
XR2   y  z    vss   core_r2
* R3 of 55 units scales the zero-TC voltage of 1.07 V up to 1.20 V
XR3   vbg vss vss   core_r3

* -----------------------------------------------------------------------------
* Mirror legs
* -----------------------------------------------------------------------------
* 14u/10u: 140 um2 keeps the Vth spread near 0.4 mV, VSG about 1.15 V at 4.4 uA
XM1   d1  gate vdd vdd  sg13_hv_pmos w=14u l=10u
XM2   d2  gate vdd vdd  sg13_hv_pmos w=14u l=10u
XM3   d3  gate vdd vdd  sg13_hv_pmos w=14u l=10u
XM4   d4  gate vdd vdd  sg13_hv_pmos w=14u l=10u

* Cascodes hold every mirror drain at the same VSD, so the copy ratio no
* longer moves with the supply or with the output leg sitting at 1.2 V.
* 14u/2u runs near VSG 0.85 V, leaving about 0.4 V across each mirror device.
XMC1  x     vcas d1 vdd  sg13_hv_pmos w=14u l=2u
XMC2  y     vcas d2 vdd  sg13_hv_pmos w=14u l=2u
XMC3  vbg   vcas d3 vdd  sg13_hv_pmos w=14u l=2u
XMC4  ibias vcas d4 vdd  sg13_hv_pmos w=14u l=2u

* -----------------------------------------------------------------------------
* Cascode bias
* -----------------------------------------------------------------------------
* A quarter-size copy of the leg current, uncascoded because its error only
* shifts vcas, is turned round by an NMOS mirror and sunk from a weak
* diode-connected PMOS. vcas then sits one weak VSG below vdd and follows the
* rail at high frequency through the diode and the capacitor to vdd.
XM5   d5   gate vdd  vdd  sg13_hv_pmos w=3.5u l=10u
XMN5  d5   d5   vss  vss  sg13_hv_nmos w=2u   l=8u
XMN6  vcas d5   vss  vss  sg13_hv_nmos w=2u   l=8u
* 2u/9u: about 0.23 of the mirror's W/L at a quarter of its current, so its
* VSG exceeds a cascode's by about 0.4 V
XMB   vcas vcas vdd  vdd  sg13_hv_pmos w=1u   l=9u
XCB   vdd  vcas      cap_cmim w=20u l=20u

.ends bandgap_core
