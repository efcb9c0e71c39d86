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

* Draws {iload} out of vref, and 1 A of AC out of it for the admittance
.param iload = 0
Iload vref 0 dc {iload} ac 1

.control
set filetype=ascii
.include common/settle.sp

* Unloaded and loaded operating points
* The shift is about 5e-4 of Vref, close to reltol times Vref, so both points
* are solved with a far tighter reltol than the other benches use.
option reltol=1e-8
op
if abs(v(vref) - 1.2) gt 0.036
  echo "Error: the operating point is not the working state"
end
let vref_open = v(vref)
set vref_open = "$&vref_open"
alterparam iload = 1e-9
reset
option reltol=1e-8
op
if abs(v(vref) - 1.2) gt 0.036
  echo "Error: the loaded operating point is not the working state"
end
let vref_loaded = v(vref)
let load_shift_mv = 1e3 * ($vref_open - vref_loaded)
let output_resistance_kohm = 1e-3 * ($vref_open - vref_loaded) / 1e-9
echo "vref_open_v = $vref_open"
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
