* =============================================================================
* output_filter.spice   MOS-capacitor low-pass between vbg and vref
* =============================================================================

.subckt output_filter vdd vss in out off fast

* The pole (R3 + R_f)(C_f + 2 pF load) sets the white part of the output
* noise, and two bounds hold it. 1 nA drawn at vref must move it by at most
* 0.6 mV, and R3 alone takes 0.33 mV of that at slow_cold. The pin
* capacitance stays at or below 26 pF at every corner, because with R_f
* bypassed R3 still charges it during start-up.

* -----------------------------------------------------------------------------
* R_f
* -----------------------------------------------------------------------------
* 40 units of the core's rppd strip (5 kohm at tt), drawn as eight strips of
* five units: 200 kohm at tt, 218 kohm at slow_cold
XRF1  in  nf1 vss rppd w=1u l=97u
XRF2  nf1 nf2 vss rppd w=1u l=97u
XRF3  nf2 nf3 vss rppd w=1u l=97u
XRF4  nf3 nf4 vss rppd w=1u l=97u
XRF5  nf4 nf5 vss rppd w=1u l=97u
XRF6  nf5 nf6 vss rppd w=1u l=97u
XRF7  nf6 nf7 vss rppd w=1u l=97u
XRF8  nf7 out vss rppd w=1u l=97u

* -----------------------------------------------------------------------------
* Fast-settle bypass
* -----------------------------------------------------------------------------
* fast is high while the start-up holds and for its timer after release, so
* vref follows vbg through R3 alone. The switch is short and narrow to keep
* the channel charge it leaves on vref at release well under 0.1%.
XMB   in  fast out vss sg13_hv_nmos w=1u l=1u

* -----------------------------------------------------------------------------
* C_f
* -----------------------------------------------------------------------------
* hv NMOS gates in inversion at 1.2 V, six 30u x 30u devices, 22 to 24 pF
* over the corners. hv oxide because vref can overshoot during start-up.
XMC1  vss out vss vss sg13_hv_nmos w=30u l=30u
XMC2  vss out vss vss sg13_hv_nmos w=30u l=30u
XMC3  vss out vss vss sg13_hv_nmos w=30u l=30u
XMC4  vss out vss vss sg13_hv_nmos w=30u l=30u
XMC5  vss out vss vss sg13_hv_nmos w=30u l=30u
XMC6  vss out vss vss sg13_hv_nmos w=30u l=30u

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
XCW1  in  vss cparasitic c=10f
XCW2  out vss cparasitic c=40f
XCW3  nf4 vss cparasitic c=20f

* -----------------------------------------------------------------------------
* Discharge
* -----------------------------------------------------------------------------
* While disabled XMV1 and XMV2 hold out at vss. While enabled XMVH holds
* their middle node at vdd, so XMV1 sits at -1.2 V of VGS and its leakage
* stays far below a nA at 125 C, where 1 nA moves Vref by about 0.5 mV.
XMV1  out    off  middle vss sg13_hv_nmos w=1u   l=1u
XMV2  middle off  vss    vss sg13_hv_nmos w=1u   l=1u
XMVH  middle off  vdd    vdd sg13_hv_pmos w=0.3u l=1u

.ends output_filter
