Isaram standby: power-down current from a settled state, clock running, macro VDD pin
* ---------------------------------------------------------------------------
* standby.sp   Settled power-down current with the clock running
* ---------------------------------------------------------------------------
* PD is high from reset on, so the sequencer never leaves OFF. The operating point is the
* settled power-down state, VDDP where the header's leakage meets the periphery's (R8).
* The checkerboard is set by .ic on each q (standby_stim.inc). A .nodeset guess is not held
* through gmin stepping: it left whole rows at 0, at 1 or at mid-rail.
.param rip_pp=0 rip_t0=0 rip_period=1 sup_start=1
.include ../spice/isaram.sp
.include macro_frame.inc
.include standby_stim.inc

* The reference tap stays on: pd_current is the VDD pin's alone, the tap draws through its
* own source, and a VREF source may stay on while the macro is powered down.
Vtap_off tap_off 0 0

* The operating point's first Newton attempt fails on the stored array after 100 iterations,
* each slowed by every .ic node, before gmin stepping finds the state. noopiter starts at
* gmin stepping: the same operating point at every node, in 92 iterations against 193 at
* ff_hot (transient starts of this deck at every corner it runs).
.option noopiter

.save v(vdd) i(vimac) v(xdut.vddp)

.control
set num_threads=1
tran 0.1n $&tstop 0 1n

* current and VDDP over four whole periods
meas tran i_avg avg i(vimac) from=$&t_avg0 to=$&t_avg1
meas tran vddp_avg avg v(xdut.vddp) from=$&t_avg0 to=$&t_avg1
let i_pd_ua = i_avg*1e6
let vddp_mv = vddp_avg*1e3

* A metastable cell would sit mid-rail: both corner cells must hold full levels.
meas tran q00 avg v(xdut.xarr.xr0c0.q) from=$&t_avg0 to=$&t_avg1
meas tran qb00 avg v(xdut.xarr.xr0c0.qb) from=$&t_avg0 to=$&t_avg1
let cell_split_mv = abs(q00-qb00)*1e3
print i_pd_ua vddp_mv cell_split_mv
.endc

* every cell's q and qb for isaram_meas.standby, written after the transient above
.include standby_cells.inc
.end
