# pentatrim

pentatrim is a 1.200 V bandgap reference hard macro with a 5-bit production trim, for the analog core of a
power-management chip in IHP SG13G2. It runs from 2.7 to 3.6 V over -40 to 125 C and drives 2 pF of gate load.
Its supply rejection is built into the loop: the error amplifier's compensation capacitor returns to vdd, so
the gate line of every PMOS mirror follows the rail at high frequency and the mirror currents stay fixed under
switching ripple.

## 1. Design

The core sums currents (Banba type). Q1 is 24 and Q2 192 unit npn13G2, each its own instance. Each cascoded
mirror leg carries a CTAT current Vbe/R1 and a PTAT current through the bipolars, and the output leg mirrors
their sum into R3, so R3/R1 scales the zero-TC voltage of 1.066 V up to 1.200 V. The amplifier holds y at a tap
of a divider that spans dVbe, so the 5-bit code sets the PTAT share in equal steps of 0.1965%.

```
                               vdd
   ┌────────────────────────────┴─────────────────────────────┐
   │ bandgap_core    cascoded PMOS legs M1 M2 M3 M4 on "gate" │
   │  x   : Q1 (24 units) in parallel with R1a                │
   │  y   : R1b, and R2 down to z : Q2 (192 units)            ├─ vbg ─► output_filter ─► vref
   │  vbg : R3          ibias : M4, a copy of the leg current │         (R_f, C_f)
   └───┬──────┬──────┬──────────┬──────────────────▲──────────┘
       x      z      y        ibias               gate
   ┌───▼──────▼───┐  │   ┌──────▼──────┐           │      ┌─────────┐
   │ trim_network ├─tap─►│ error_amp   ├── out ────┴──────┤ startup │◄── x
   │ tap on x..z  │  └──►│ Cc to vdd   │                  └─────────┘
   └──────▲───────┘  inp └─────────────┘
     trim4..trim0
```

The output filter R_f C_f sets the pole that limits the output noise, near 13 kHz with the 2 pF load. While the
start-up holds, and for a timer of about 80 us after it lets go, a switch shorts R_f, so the part settles through
R3 alone. The timer is armed again while the part is disabled and while the gate-line clamp conducts after a
supply dip. With en low the start-up holds the gate line at vdd, the amplifier holds its bias lines at their off
rails, the trickle and the trim pulls are cut, and a series switch pair holds vref at vss. On en rising the part
starts as from the zero-current state.

The cells are hand-written SPICE subcircuits in `cells/`, one a file. Two regular parts are typed out by short
scripts committed beside their output: the bipolar arrays and resistor strings of the core
(`cells/bandgap_core_units.py`) and the tap divider and switch tree (`cells/trim_network.py`).

| Cell | Ports | Function |
|---|---|---|
| pentatrim | vdd vss vref en trim4 trim3 trim2 trim1 trim0 | the macro, wiring the five blocks |
| bandgap_core | vdd vss gate x y z vbg ibias | Q1, Q2, R1a, R1b, R2, R3 in rppd, cascoded sg13_hv PMOS legs and their cascode bias |
| error_amp | vdd vss inp inn out ibias on off | PMOS-input folded cascode biased from ibias, Cc from out to vdd as a PMOS gate, bias lines held off while disabled |
| trim_network | vdd vss top bottom tap trim4 trim3 trim2 trim1 trim0 off | 32-tap rppd divider, switch tree, two inverters a bit, weak pulls to code 16, decoupling of the divider ends x and z |
| startup | vdd vss en x gate on off fast | en input with a bias-free pull-up; unit npn13G2 sensor against a leg copy and a trickle pull-up; while it holds, a diode-connected replica of the mirror legs on the gate line; a clamp of the gate line at low supply; the fast-settle timer |
| output_filter | vdd vss in out off fast | R_f of 200 kohm and C_f of six hv NMOS gates, a switch that shorts R_f while fast is high, and a series switch pair that holds vref at vss while disabled |

The following table gives the macro's pins.

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 2.7 to 3.6 V |
| vss | ground | |
| vref | output | 1.200 V, 2 pF of gate load; held at vss while disabled |
| en | input | high or open: enabled; low: powered down, below 50 nA at tt with en at vss |
| trim4 to trim0 | input | trim code, binary, trim4 the most significant; open pins read code 16 |

The trim pins and en are static CMOS inputs referenced to vdd and vss (high above 0.7 vdd, low below 0.3 vdd).
Open trim pins read code 16, and an open en keeps the part on. A low level on en near 0.3 vdd keeps the part off,
but draws much more than 50 nA at tt through the en input stage, because the hv NMOS threshold of its inverter
lies below 0.3 vdd. The production trim procedure is `trim/procedure.py`.

The macro holds no logic. The code pins drive the switch tree through hv inverters, and these are transistors
in every bench, so the project has no Icarus bench, no OpenROAD flow and no logic fault.

The core is drawn by `layout/bandgap_core.py`, a short klayout.db script that places the kit's fixed npn13G2
cell and PCells: the 216 units in a common-centroid array with Q1's 24 at its centre and a ring of dummies, the
mirror legs interdigitated in one n-well with the cascodes in a second row, and the four resistors interleaved
from one rppd unit strip. `doc/bandgap_core.png` is its picture. The other four blocks stay schematic around
the extracted core.

## 2. Results

The following tables give the worst figure of each row over its corners and samples, from the CI run of commit
5ad88ec (`.ci/run` in a fresh clone, 2026-12-26, 2129 s on 8 cores). Every figure of `signoff/pentatrim.toml` comes
from the extracted core (signoff's extraction of the drawn layout, 1,795 fF of wiring capacitance) inside the whole
reference, whose other blocks (error amplifier, trim network, start-up, output filter) are schematic; the "From"
column says so as "extracted". The trim rows cover 30 mismatch samples at each of tt, slow_cold and fast_hot.
Every row runs with en high, except those that name en.

| Row | Limit | Worst | Where | From | Status |
|---|---|---|---|---|---|
| Untrimmed Vref at code 16, error, tt | at most 3% | 0.056% (1.1993 V) | tt | extracted | met |
| Untrimmed Vref at code 16, error, every corner | at most 3% | 0.536% | fast_hot | extracted | met |
| Trim span, 27 C, 3.3 V | at least 6.0% | 6.060% | slow_cold | extracted | met |
| Largest trim step, 27 C, 3.3 V | at most 0.200% | 0.1972% | fast_hot | extracted | met |
| Trimmed Vref error, 27 C, 2.7 to 3.6 V | at most 0.3% | 0.0991% | fast_hot, sample 17 | extracted | met |
| Temperature coefficient after trim, box | at most 80 ppm/C | 35.48 ppm/C | slow_cold, sample 18 | extracted | met |
| Supply rejection at DC | at most -55 dB | -86.6 dB | fast_hot | extracted | met |
| Supply rejection, 1 kHz to 100 MHz | at most -25 dB | -47.7 dB | tt | extracted | met |
| Supply rejection, 1 kHz to 100 MHz (stretch) | at most -30 dB | -47.7 dB | tt | extracted | met |
| Phase margin with filter and 2 pF | at least 50 deg | 75.1 deg | slow_cold | extracted | met |
| Start-up to 1% of final, 10 us and 1 ms ramps | at most 100 us | 52.1 us | fast_hot, 10 us ramp | extracted | met |
| Supply current, tt, 3.3 V, 27 C | at most 40 uA | 35.16 uA | tt | extracted | met |
| Output noise, 1 Hz to 5 MHz (stretch) | at most 125 uVrms | 114.6 uVrms | fast_hot | extracted | met |
| Model against transistors, -40 to 125 C | at most 1 mV | 0.0980 mV (0.0885 to 0.0980) | fast_hot | model against extracted | met |

The project adds rows of its own, from cases found in review, from the same run.

| Row | Limit | Worst | Where | From | Status |
|---|---|---|---|---|---|
| Start-up from the zero-current state at a steady supply | at most 100 us | 50.9 us | fast_hot | extracted | met |
| Peak Vref during power-up, 10 us and 1 ms ramps | at most 1.32 V | 1.2033 V | slow_cold, 1 ms ramp | extracted | met |
| Peak Vref from the zero-current state | at most 1.32 V | 1.2031 V | slow_cold | extracted | met |
| Peak Vref during and after a dip to 1.5 V and to 0.8 V | at most 1.32 V | 1.2031 V | slow_cold | extracted | met |
| Settling after a dip to 1.5 V and to 0.8 V | at most 100 us | 43.8 us | fast_hot, dip to 0.8 V | extracted | met |
| Start-up current once released | at most 0.5 uA | 0.280 uA | tt | extracted | met |
| Code read, trim4 open and trim0 at mid-supply through 1 Mohm | 16 or 17 | 16 to 17 | every corner | extracted | met |
| Supply current, trim4 open and trim0 at mid-supply | at most 40 uA | 39.35 uA | fast_hot | extracted | met |
| Vref shift with the pins at 0.3 and 0.7 vdd | at most 0.02% | 1.0e-6 % | slow_cold | extracted | met |
| Largest hv VGS, start-up (both ramps) | at most 3.63 V | 3.602 V | fast_hot, 10 us ramp | extracted | met |
| Largest hv VDS, start-up (both ramps) | at most 3.63 V | 3.610 V | fast_hot, 10 us ramp | extracted | met |
| Largest hv VGS and VDS, working point | at most 3.63 V | 3.600 V | fast_hot | extracted | met |
| Parts outside the trim range | 0 | 0 of 90 | every corner | extracted | met |
| Mean Vref shift, 300 mVpp square ripple, 0.1, 1 and 10 MHz | at most 0.6 mV | 0.129 mV | slow_cold, 1 MHz | extracted | met |
| Vref shift under 1 nA drawn at vref | at most 0.6 mV | 0.554 mV | slow_cold | extracted | met |
| Capacitance at vref, C_f and 2 pF | at most 26 pF | 25.45 pF | fast_hot | extracted | met |
| Vref within 0.1% of final, 10 us ramp | at most 200 us | 69.1 us | fast_hot | extracted | met |
| Output noise, 1 Hz to 5 MHz (project goal, stretch) | at most 60 uVrms | 114.6 uVrms | fast_hot | extracted | missed |
| Supply current with en at vss | at most 1 uA | 47.1 nA | fast_hot | extracted | met |
| Supply current with en at vss, tt | at most 50 nA | 10.1 nA | tt | extracted | met |
| Vref with en low | at most 10 mV | 0.0019 mV | fast_hot | extracted | met |
| Settling from en rising, and its peak | 100 us, 1.32 V | 50.3 us, 1.2031 V | fast_hot, slow_cold | extracted | met |
| Settling after an en low pulse of 2 us, and its peak | 100 us, 1.32 V | 51.6 us, 1.2031 V | fast_hot, slow_cold | extracted | met |
| Settling with en open, 10 us and 1 ms ramps, and its peak | 100 us, 1.32 V | 52.2 us, 1.2033 V | fast_hot, slow_cold | extracted | met |
| Supply current, en at mid-supply through 1 Mohm | at most 40 uA | 39.33 uA | fast_hot | extracted | met |
| Vref error, en at mid-supply through 1 Mohm (enabled) | at most 3% | 0.536% | fast_hot | extracted | met |

`signoff/core.toml` checks the drawn core alone, in the same run.

| Item | Limit | Result | From | Status |
|---|---|---|---|---|
| DRC, the kit's KLayout deck | no violation | no violation | drawn layout | met |
| LVS against the schematic | match | 401 devices and 8 ports match | drawn layout | met |
| core_vref, untrimmed Vref error in the reference | at most 3% | 0.536% at fast_hot (0.056 to 0.536%) | extracted | met |
| LU.b, N+ outside an n-well to a contacted p+ tap on vss | at most 20 um | 9.89 um (tests/test_layout.py, design notes 5.2) | drawn layout | open (tool) |
| Wide-line spacing violations | 0 | 0 (tests/test_layout.py) | drawn layout | open (tool) |

Signoff voids the runs of the rules bench, because the rule script reads the GDS rather than a netlist, so the
last two rows stand in `signoff/pending` with reasons that start with 'tool:', and `tests/test_layout.py` holds the
drawn core to both. Every planted fault was caught: q2_unit_on_x by LVS (24 emitters of Q1 in the schematic, 25
in the layout), cc_to_vss by psr_band (-4.7 dB at fast_hot against at most -25 dB) and r2_one_unit_long by
vref_typical (9.18% against at most 3%). `signoff/pentatrim.toml` ends on `SIGNOFF PASS` (41 of 41 rows), and
`signoff/core.toml` on `SIGNOFF OPEN` for the two 'tool:' rows. The stretch row noise_goal is printed as missed
and stands in `signoff/pending`.

Over the 30 samples of each corner the untrimmed Vref at 27 C has a sigma of 5.32 to 5.39 mV (tt mean 1.20169 V,
range 1.19008 to 1.21382 V), and no part was left outside the trim range. These figures are read from the trim
bench's logs of the same run with `python3 -m trim.summary build/signoff/pentatrim --corner CORNER --samples 30`.
The trimmed TC has a mean of 15.55 ppm/C at tt against 13.36 before the circuit was completed (CI run of commit
40fada9), which stands in `signoff/pending` (design notes, section 6.5).

The CI run took 2129 s on 8 cores and 254.7 CPU-minutes of simulation, against 25 minutes and 200 CPU-minutes, so
the row ci_time stays in `signoff/pending`.

## 3. Use

The project needs ngspice 45, the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, Python 3 with NumPy, SciPy and
pytest, OpenVAF (`openvaf`, which compiles the behavioural model), KLayout's Python module (`klayout.db`, that of
`$PYTHON_EXE`, which `python3` must import as well), GNU make, and `signoff`, the sign-off command of this
machine, which runs every bench over the corners and holds each figure to the specification's limits. Only a
last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failed item stands in
`signoff/pending`. `make datasheet` runs outside CI and needs matplotlib, and the tests of the plot script and of
the lot report need matplotlib and docutils, so `.ci/run` installs both.

Set up and build:

```
python3 -m pip install numpy scipy matplotlib docutils pytest
make
```

`make sim` runs the reference at the typical corner and prints Vref, the supply current, the supply rejection
and the phase margin. `make test` is the test command: it checks the generated netlists, runs pytest and then
`signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. `.ci/run` installs what it uses
and calls `make test`.

`make model` compiles the behavioural model (`model/pentatrim.va`) into `build/model/pentatrim.osdi`. The model
bench, `python3 -m model.bench`, fits it from block simulations at each corner and compares it with the
transistors (design notes, section 8).

`make layout` draws the core into `build/gds/bandgap_core.gds` with the KLayout Python module of the machine
(`$PYTHON_EXE`), and `make picture` renders `doc/bandgap_core.png` from it. `signoff run signoff/core.toml` checks
the drawn core (the kit's DRC deck, LVS, extraction), runs core_vref on the extracted core at every corner, and
runs `layout/rules.py`, the project's rule script for the two rules that the kit's deck misjudges or leaves out:
the distance from N+ outside an n-well to a contacted p+ tap on vss (LU.b), and the spacing of wide lines.
`signoff extract signoff/core.toml bandgap_core` runs the LVS match alone in seconds. `signoff/pentatrim.toml`
reads the same layout, so every row of the reference runs on the extracted core unless `--schematic` is given.

Each configuration plants a fault that its rows must catch under `signoff run`. In `signoff/core.toml`,
`tests/faults/q2_unit_on_x.patch` lands one Q2 unit on x in the layout script, which LVS must fail. In
`signoff/pentatrim.toml`, `tests/faults/cc_to_vss.patch` returns the amplifier's Cc to vss, which psr_band must
fail, and `tests/faults/r2_one_unit_long.patch` draws R2 with six unit strips instead of five, which vref_typical
must fail.

`make lot` is the production lot: the trim bench over 300 mismatch samples at tt on the extracted core
(`signoff sim signoff/pentatrim.toml trim --corner tt --samples 300`), then `python3 -m trim.lot`, which writes
`doc/lot_report.rst` with the run's command, date and commit: the untrimmed spread, the codes, the trimmed error and
temperature coefficient, the step of each part, and every part outside a limit or the code range, or without
figures, as a miss. It has not been run on the present circuit.

Some runs are too long for CI and are recorded with their commands and figures in `doc/design_notes.rst`
(sections 6 and 7): the trim bench over 300 mismatch samples at tt (`signoff sim signoff/pentatrim.toml trim --schematic
--corner tt --samples 300 --out DIR`), summarised by `python3 -m trim.summary DIR --samples 300`; the same bench
with the kit's mismatch on one group of devices at a time, from the configurations that `python3 -m
trim.mismatch_groups` writes into `build/mismatch/`; the benches at the crossings of the corners; and the start-up
over 30 mismatch samples.

Design benches that no row uses (the unit device, the amplifier and trim network alone, the loop error map) run
one at a time, for example `signoff sim signoff/pentatrim.toml device_vbe --corner tt`.

`make datasheet RUN=DIR RUN_LABEL=TEXT` draws the plots of `doc/datasheet.rst` into `doc/plots/` with `python3 -m
datasheet.plots`. RUN is the folder that `signoff run signoff/pentatrim.toml` writes (`build/signoff/pentatrim` by
default), and the label names its run and commit on the plots. The histograms of the untrimmed spread come from
the trim bench's parts in RUN unless `LOT=DIR LOT_LABEL=TEXT` names a lot run. It fails on a missing folder, log
or raw file rather than draw an empty plot, and on a run with failed parts unless `LOT_FAILED=1` is given.

## 4. Documents

- `doc/design_notes.rst`: sizing figures and each design failure met, with its cause and fix.
- `doc/notes/error_amp.rst` and `doc/notes/trim.rst`: the rework of the error amplifier and of the trim network.
- `doc/datasheet.rst`: the datasheet, with its electrical characteristics, trim procedure, ratings and curves.
- `doc/design_review.rst`: the faults found in review of the plan, their fixes and the runs that cover them.
- `signoff/pending`: every row not met and every part of the specification not built yet.
