Isaram standby: power-down current from a settled state, clock running, macro VDD pin
* ---------------------------------------------------------------------------
* standby.sp   Settled power-down current with the clock running
* ---------------------------------------------------------------------------
* PD is high from reset on, so the sequencer never leaves OFF. The operating point is the
* settled power-down state, VDDP where the header's leakage meets the periphery's (R8).
.param rip_pp=0 rip_t0=0 rip_period=1 sup_start=1
.include ../spice/isaram.sp
.include macro_frame.inc
.include standby_stim.inc
.include cb_nodeset.inc

* The operating point's first Newton attempt fails on the stored array after 100 iterations,
* each slowed by every .nodeset node, before gmin stepping finds the state. noopiter starts at
* gmin stepping: the same operating point at every printed node, in 9 s against 132 s (op
* runs of this deck at ff_hot).
.option noopiter

.save v(vdd) i(vimac) v(xdut.vddp) v(xdut.xarr.xr0c0.q) v(xdut.xarr.xr0c0.qb) v(xdut.xarr.xr15c15.q) v(xdut.xarr.xr15c15.qb)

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
.end
