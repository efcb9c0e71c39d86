* =============================================================================
* state.sp   nodesets of the working state, filled in by settle.sp
* =============================================================================
* A plain operating point of the whole reference can fail gmin stepping and
* land in a wrong state by source stepping. The AC benches therefore power the
* part up in a transient first and take its final node voltages as nodesets.

* One nodeset a line, because ngspice cuts a long line once the parameters are
* written out.

* top
.param ns_gate=0 ns_x=0 ns_y=0 ns_z=0 ns_tap=0 ns_vbg=0 ns_vref=0 ns_ibias=0
.nodeset v(xdut.gate)={ns_gate}
.nodeset v(xdut.x)={ns_x}
.nodeset v(xdut.y)={ns_y}
.nodeset v(xdut.z)={ns_z}
.nodeset v(xdut.tap)={ns_tap}
.nodeset v(xdut.vbg)={ns_vbg}
.nodeset v(vref)={ns_vref}
.nodeset v(xdut.ibias)={ns_ibias}

* core
.param ns_core_vcas=0 ns_core_d1=0 ns_core_d2=0 ns_core_d3=0 ns_core_d4=0 ns_core_d5=0
.nodeset v(xdut.xcore.vcas)={ns_core_vcas}
.nodeset v(xdut.xcore.d1)={ns_core_d1}
.nodeset v(xdut.xcore.d2)={ns_core_d2}
.nodeset v(xdut.xcore.d3)={ns_core_d3}
.nodeset v(xdut.xcore.d4)={ns_core_d4}
.nodeset v(xdut.xcore.d5)={ns_core_d5}

* amplifier
.param ns_amp_tail=0 ns_amp_fold1=0 ns_amp_fold2=0 ns_amp_mirror=0 ns_amp_load1=0
.param ns_amp_load2=0 ns_amp_vbp=0 ns_amp_vcp=0 ns_amp_vcn=0 ns_amp_stack=0
.nodeset v(xdut.xamp.tail)={ns_amp_tail}
.nodeset v(xdut.xamp.fold1)={ns_amp_fold1}
.nodeset v(xdut.xamp.fold2)={ns_amp_fold2}
.nodeset v(xdut.xamp.mirror)={ns_amp_mirror}
.nodeset v(xdut.xamp.load1)={ns_amp_load1}
.nodeset v(xdut.xamp.load2)={ns_amp_load2}
.nodeset v(xdut.xamp.vbp)={ns_amp_vbp}
.nodeset v(xdut.xamp.vcp)={ns_amp_vcp}
.nodeset v(xdut.xamp.vcn)={ns_amp_vcn}
.nodeset v(xdut.xamp.stack)={ns_amp_stack}

* start-up
.param ns_start_sense=0 ns_start_hold=0 ns_start_kick=0 ns_start_done=0
.param ns_start_trickle1=0 ns_start_diode=0 ns_start_base2=0 ns_start_emit=0
.param ns_start_clamp=0 ns_start_fold=0
.nodeset v(xdut.xstart.sense)={ns_start_sense}
.nodeset v(xdut.xstart.hold)={ns_start_hold}
.nodeset v(xdut.xstart.kick)={ns_start_kick}
.nodeset v(xdut.xstart.done)={ns_start_done}
.nodeset v(xdut.xstart.trickle1)={ns_start_trickle1}
.nodeset v(xdut.xstart.diode)={ns_start_diode}
.nodeset v(xdut.xstart.base2)={ns_start_base2}
.nodeset v(xdut.xstart.emit)={ns_start_emit}
.nodeset v(xdut.xstart.clamp)={ns_start_clamp}
.nodeset v(xdut.xstart.fold)={ns_start_fold}
