pentatrim load_shift: Vref shift under 1 nA drawn at the pin, and the pin capacitance
* =============================================================================
* load_shift.sp   Vref shift under 1 nA load, and capacitance at vref
* =============================================================================
.include ../cells/pentatrim.spice
.include common/pins.sp
.include common/state.sp

Vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
Rsupply supply vdd 2

Xdut vdd 0 vref en trim4 trim3 trim2 trim1 trim0 pentatrim

* 1 A of AC drawn out of vref, for the impedance at the pin
Iload vref 0 dc 0 ac 1

.control
set filetype=ascii
.include common/settle.sp
op
if abs(v(vref) - 1.2) gt 0.036
  echo "Error: the operating point is not the working state"
end

* DC output resistance
* The shift under 1 nA is read from the impedance at 0.1 Hz. The output leg
* and R3 lie outside the loop, so it equals the DC resistance there. Two
* operating points 0.5 mV apart sit near reltol times Vref, and the loaded
* one failed gmin and source stepping at slow_cold with reltol 1e-6.
ac lin 1 0.1 0.1
let resistance = real(-v(vref))
let load_shift_mv = 1e3 * resistance * 1e-9
let output_resistance_kohm = 1e-3 * resistance
echo "load_shift_mv = $&load_shift_mv"
echo "output_resistance_kohm = $&output_resistance_kohm"

* Capacitance at the pin
* At 10 kHz the admittance at vref is that of C_f, the load and the wires,
* with the conductance of R3 and R_f in its real part.
ac lin 1 10k 10k
let admittance = -1 / v(vref)
let vref_cap_pf = 1e12 * imag(admittance) / (2 * pi * 10e3)
echo "vref_cap_pf = $&vref_cap_pf"
.endc
.end
