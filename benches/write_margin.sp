Isaram write margin: shortest WWL pulse that writes a cell both ways
* ---------------------------------------------------------------------------
* write_margin.sp   Shortest write wordline pulse, in the macro's order
* ---------------------------------------------------------------------------
.param pw=5n
.param t1=2n
.param t2={t1+pw+4n}

* WEN against the wordline in the macro's order: it rises before WWL and falls after it.
* These offsets from the wordline source give a lead of 127 ps and a lag of 396 ps at the WWL
* pin (fs_cold), the macro's least over the five corners (129 ps and 396 ps, both at ff_hot,
* write_end bench, schematic).
.param wen_lead=0.045n wen_lag=0.435n

* ---- supplies --------------------------------------------------------------------------------
Vsup VDD 0 {vdd}
Vsupp VDDP 0 {vdd}
Vvss VSS 0 0

* ---- write driver ----------------------------------------------------------------------------
* D and WEN through 200 ohm with 0.2 ns edges; D falls 1 ns after the first pulse
Vd d_s 0 pwl(0 {vdd} {t1+pw+1n} {vdd} {t1+pw+1.2n} 0)
Rd d_s D 200
Vwen wen_s 0 pwl(0 0
+ {t1-wen_lead-0.1n} 0 {t1-wen_lead+0.1n} {vdd} {t1+pw+wen_lag-0.1n} {vdd} {t1+pw+wen_lag+0.1n} 0
+ {t2-wen_lead-0.1n} 0 {t2-wen_lead+0.1n} {vdd} {t2+pw+wen_lag-0.1n} {vdd} {t2+pw+wen_lag+0.1n} 0)
Rwen wen_s WEN 200
xwd WEN D WBL WBLB VDDP VSS write_driver
Cw_wbl WBL VSS 6.3f
Cw_wblb WBLB VSS 6.3f

* ---- wordline --------------------------------------------------------------------------------
* An inverted pulse (20 ps edges, width pw at 50%) into a kit inverter on VDDP, loaded with
* the row's wire. Its edges (rise 138 ps, fall 56 ps at tt) are of the order of the row
* decoder's far-end WWL. Two pulses, one for each write.
.param pwf={max(pw-20p,1p)}
Vwl wl_s 0 pwl(0 {vdd} {t1-10p} {vdd} {t1+10p} 0 {t1+10p+pwf} 0 {t1+30p+pwf} {vdd}
+ {t2-10p} {vdd} {t2+10p} 0 {t2+10p+pwf} 0 {t2+30p+pwf} {vdd})
Rwl wl_s WLB 200
xwinv WLB VSS VSS VDDP VDDP WWL sky130_fd_sc_hd__inv_1
Cw_wwl WWL VSS 7.2f

* ---- column ----------------------------------------------------------------------------------
* xc0 is written; the other 15 hold alternating data with WWL low, read port idle
xc0 WWL VSS WBL WBLB VDD VDD VSS bitcell8t
xc1 VSS VSS WBL WBLB VDD VDD VSS bitcell8t
xc2 VSS VSS WBL WBLB VDD VDD VSS bitcell8t
xc3 VSS VSS WBL WBLB VDD VDD VSS bitcell8t
xc4 VSS VSS WBL WBLB VDD VDD VSS bitcell8t
xc5 VSS VSS WBL WBLB VDD VDD VSS bitcell8t
xc6 VSS VSS WBL WBLB VDD VDD VSS bitcell8t
xc7 VSS VSS WBL WBLB VDD VDD VSS bitcell8t
xc8 VSS VSS WBL WBLB VDD VDD VSS bitcell8t
xc9 VSS VSS WBL WBLB VDD VDD VSS bitcell8t
xc10 VSS VSS WBL WBLB VDD VDD VSS bitcell8t
xc11 VSS VSS WBL WBLB VDD VDD VSS bitcell8t
xc12 VSS VSS WBL WBLB VDD VDD VSS bitcell8t
xc13 VSS VSS WBL WBLB VDD VDD VSS bitcell8t
xc14 VSS VSS WBL WBLB VDD VDD VSS bitcell8t
xc15 VSS VSS WBL WBLB VDD VDD VSS bitcell8t

* xc0 starts at 0, the others alternate 1, 0, ...
.ic v(xc0.q)=0 v(xc0.qb)={vdd}
.ic v(xc1.q)={vdd} v(xc1.qb)=0 v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)={vdd} v(xc3.qb)=0
.ic v(xc4.q)=0 v(xc4.qb)={vdd} v(xc5.q)={vdd} v(xc5.qb)=0 v(xc6.q)=0 v(xc6.qb)={vdd}
.ic v(xc7.q)={vdd} v(xc7.qb)=0 v(xc8.q)=0 v(xc8.qb)={vdd} v(xc9.q)={vdd} v(xc9.qb)=0
.ic v(xc10.q)=0 v(xc10.qb)={vdd} v(xc11.q)={vdd} v(xc11.qb)=0 v(xc12.q)=0 v(xc12.qb)={vdd}
.ic v(xc13.q)={vdd} v(xc13.qb)=0 v(xc14.q)=0 v(xc14.qb)={vdd} v(xc15.q)={vdd} v(xc15.qb)=0

* ---- measurement -----------------------------------------------------------------------------
.save v(WWL) v(WEN) v(xc0.q) v(VDD)
.control
set num_threads=1
let pwmax=5e-9
let lo=0
let hi=pwmax
let pwv=pwmax
let found=0
let nstep=0

* bisection of the source pulse width
* Step 0 tries the longest pulse, steps 1 to 10 halve the interval between lo (fails) and hi
* (passes). A pulse passes when Q sits above 80 % of VDD before the second pulse and below
* 20 % 2 ns after it, once the latch has resolved.
while nstep le 10
  alterparam pw=$&pwv
  reset
  set okflag=0
  tran 5p 20n 0 20p
  let t1v=2e-9
  let t2v=t1v+pwv+4e-9
  meas tran vv find v(VDD) at=1e-9
  meas tran qa find v(xc0.q) at=$&t2v
  let tchk=t2v+pwv+2e-9
  meas tran qb find v(xc0.q) at=$&tchk
  if (qa gt 0.8*vv) and (qb lt 0.2*vv)
    set okflag=1
  else
    set okflag=0
  end
  setplot const
  destroy all
  let ok=$okflag
  echo step $&nstep pw_source = $&pwv pass = $&ok
  if nstep eq 0
    if ok eq 0
      echo error: the longest pulse tried, 5 ns, does not write the cell both ways
      let found=-1
      break
    end
    let found=1
    let pwv=(lo+hi)/2
  else
    if ok eq 1
      let hi=pwv
    else
      let lo=pwv
    end
    let pwv=(lo+hi)/2
  end
  let nstep=nstep+1
end

* shortest passing pulse at xc0's WWL pin, 50 % to 50 %
if found eq 1
  let pwv=hi
  alterparam pw=$&pwv
  reset
  tran 5p 20n 0 20p
  meas tran vv find v(VDD) at=1e-9
  let v50=vv/2
  let v10=0.1*vv
  let v90=0.9*vv
  meas tran wwlw trig v(WWL) val=$&v50 rise=1 targ v(WWL) val=$&v50 fall=1
  meas tran t_wwl_up when v(WWL)=$&v50 rise=1
  meas tran t_wwl_dn when v(WWL)=$&v50 fall=1
  meas tran t_wen_up when v(WEN)=$&v50 rise=1
  meas tran t_wen_dn when v(WEN)=$&v50 fall=1
  let wns=wwlw*1e9
  let leadps=(t_wwl_up-t_wen_up)*1e12
  let lagps=(t_wen_dn-t_wwl_dn)*1e12
  echo wen_lead_ps = $&leadps wen_lag_ps = $&lagps

  * edges of the shortest pulse, only where it reaches 90 %: at ff with high passives the
  * cell writes on a pulse that peaks below that
  meas tran wpk max v(WWL)
  if wpk gt v90
    meas tran wr trig v(WWL) val=$&v10 rise=1 targ v(WWL) val=$&v90 rise=1
    meas tran wf trig v(WWL) val=$&v90 fall=1 targ v(WWL) val=$&v10 fall=1
    let wrps=wr*1e12
    let wfps=wf*1e12
    echo wwl_rise_ps = $&wrps wwl_fall_ps = $&wfps
  end
  let pwns=pwv*1e9
  echo wwl_pw_source_ns = $&pwns
  echo wwl_min_ns = $&wns
else
  echo wwl_min_ns = 1000
end
.endc
.end
