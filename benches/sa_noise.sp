Isaram latch noise: input pair and tail biased as in the integration phase, .noise
* ---------------------------------------------------------------------------
* sa_noise.sp   Input-referred noise of the StrongARM input pair
* ---------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so this is an estimate: the pair and tail of
* sense_amp (M1, M2 W 4 L 1, M7 W 2 L 0.15) held at the bias of the integration phase, the
* white input-referred density taken over the bandwidth of an integration time t_int.
* KLU breaks .noise: this deck asks for the default solver.
.option sparse
* t_int: about SAEI rising to XN falling at tt; c_line: RBL with its 16 ports, wire and the
* sense column, 62.7 fF from the model bench's column deck at tt
.param vcm=1.75 vdrain=1.2 t_int=0.3n c_line=62.7f
.csparam t_int={t_int}
.csparam c_line={c_line}

* ---- supply and bias ---------------------------------------------------------------------------
Vsup VDD 0 {vdd}
Vss VSS 0 0
Vcm gcm 0 {vcm}
Vin g1 gcm dc 0 ac 1
Vd vdr 0 {vdrain}

* ---- pair and tail -----------------------------------------------------------------------------
* drains held near the level at which M3 and M4 take over, through noiseless loads, so only the
* pair and the tail make noise
XM1 p1 g1 tail VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 p2 gcm tail VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7 tail VDD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Rl1 vdr p1 100 noisy=0
Rl2 vdr p2 100 noisy=0

.control
set num_threads=1
op
let i_pair_ua = -i(Vd)/2*1e6
print i_pair_ua v(p1) v(p2) v(tail)

* ---- white density at 1 GHz, above the pair's flicker corner -------------------------------------
noise v(p1,p2) Vin lin 1 1e9 1e9
setplot noise1
let s_in = inoise_spectrum
let pair_nv_rthz = s_in*1e9

* ---- per decision: white density over 1/(2 t_int), and kT/C of both floating lines --------------
let kt = 1.380649e-23*(273.15+25)
let pair_mv = s_in*sqrt(1/(2*t_int))*1e3
let ktc_mv = sqrt(2*kt/c_line)*1e3
let noise_mv = sqrt(pair_mv^2 + ktc_mv^2)
print pair_nv_rthz pair_mv ktc_mv noise_mv
.endc
.end
