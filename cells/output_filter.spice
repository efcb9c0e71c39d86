* =============================================================================
* output_filter.spice   MOS-capacitor low-pass between vbg and vref
* =============================================================================

.subckt output_filter vdd vss in out off fast

* The whole time constant (R3 + R_f)(C_f + 2 pF load) must stay within 8 us
* at wcs passives, where R3 reaches 307 kohm. With R_f of 20 kohm and C_f of
* 15 pF it is 5.6 us, so 1% settling takes about 26 us.

* R_f: four units of the core's rppd resistor
XRF1  in  nf1 vss rppd w=1u l=19.4u
XRF2  nf1 nf2 vss rppd w=1u l=19.4u
XRF3  nf2 nf3 vss rppd w=1u l=19.4u
XRF4  nf3 out vss rppd w=1u l=19.4u

* C_f: hv NMOS gates in inversion at 1.2 V, 4.2 fF/um2, four 30u x 30u
* devices for 15 pF; hv oxide because vref can overshoot during start-up
XMC1  vss out vss vss sg13_hv_nmos w=30u l=30u
XMC2  vss out vss vss sg13_hv_nmos w=30u l=30u
XMC3  vss out vss vss sg13_hv_nmos w=30u l=30u
XMC4  vss out vss vss sg13_hv_nmos w=30u l=30u

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
XCW1  in  vss cparasitic c=10f
XCW2  out vss cparasitic c=30f

* -----------------------------------------------------------------------------
* Discharge
* -----------------------------------------------------------------------------
* While disabled XMV1 and XMV2 hold out at vss. While enabled XMVH holds
* their middle node at vdd, so XMV1 sits at -1.2 V of VGS and its leakage
* stays far below a nA at 125 C, where 1 nA moves Vref by about 0.3 mV.
XMV1  out    off  middle vss sg13_hv_nmos w=1u   l=1u
XMV2  middle off  vss    vss sg13_hv_nmos w=1u   l=1u
XMVH  middle off  vdd    vdd sg13_hv_pmos w=0.3u l=1u

.ends output_filter
