Isaram header_ramp: the header's soft start into a collapsed VDDP, and its turn-off
* ---------------------------------------------------------------------------
* header_ramp.sp   Header soft start into a collapsed VDDP, and turn-off
* ---------------------------------------------------------------------------
* HDR_B falls at 10 ns with VDDP at 0 V, as every power-down ends, and rises at 300 ns.
* vddp_settle_ns runs from HDR_B's fall to VDDP at 99 %: ISO falls one 40 ns cycle after it.
.csparam vddc={vdd}
Vs vs 0 {vdd}
Rsrc vs VDDS 0.5
Vimac VDDS VDD 0
Vss VSS 0 0
Vin in 0 pwl(0 {vdd} 10n {vdd} 10.2n 0 300n 0 300.2n {vdd})
xbhdr in VSS VSS VDD VDD HDR_B sky130_fd_sc_hd__buf_4
xhdr HDR_B VDD VDDP VSS header
* periphery on VDDP, an estimate: gate and junction of some 1500 transistors with their
* wires, rounded up to 8 pF, beside the header's own MIM decap
Cw_vddp VDDP VSS 8p
Rleak VDDP VSS 100k
.ic v(VDDP)=0 v(xhdr.HG)={vdd}
.save v(VDDP) v(HDR_B) v(xhdr.HG) i(Vimac)
.control
set num_threads=1
tran 0.02n 600n 0 0.2n
let vh = vddc/2
let v10 = 0.1*vddc
let v90 = 0.9*vddc
let v99 = 0.99*vddc
meas tran t_b when v(HDR_B)=$&vh fall=1
meas tran t10 when v(VDDP)=$&v10 rise=1
meas tran t90 when v(VDDP)=$&v90 rise=1
meas tran t99 when v(VDDP)=$&v99 rise=1
meas tran ipk max i(Vimac) from=10n to=200n
let t_r = t_b + 80e-9
meas tran hg_r find v(xhdr.HG) at=$&t_r
meas tran vp_off find v(VDDP) at=599n
let vddp_rise_ns = (t90-t10)*1e9
let vddp_settle_ns = (t99-t_b)*1e9
let inrush_ma = ipk*1e3
let gate_ready_mv = hg_r*1e3
let vddp_off_mv = vp_off*1e3
print vddp_rise_ns vddp_settle_ns inrush_ma gate_ready_mv vddp_off_mv
.endc
.end
