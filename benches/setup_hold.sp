Isaram setup and hold: D0, CE and A0 against CLK at the pins, by bisection
* ---------------------------------------------------------------------------
* setup_hold.sp   Input setup and hold times of the access flops
* ---------------------------------------------------------------------------
.include ../spice/timing_ctrl.sp

* ---- parameters --------------------------------------------------------------------------------
* the data pin under test moves from its old to its new level at t_change (50 %, 0.2 ns edges)
.param t_change=75n
.csparam vddc={vdd}
.param d_old=0   d_new=0
.param ce_old=1  ce_new=1
.param a_old=0   a_new=0

* ---- supply ------------------------------------------------------------------------------------
Vsup vs2 0 {vdd}
Rsrc vs2 VDD 0.5
Vvss VSS 0 0

* ---- clock and inputs, as in the access bench --------------------------------------------------
Vclk clk_s 0 pulse(0 {vdd} 39.9n 0.2n 0.2n 19.8n 40n)
Rclk clk_s CLK 50
Vd0 d0_s 0 pwl(0 {d_old*vdd} {t_change-0.1n} {d_old*vdd} {t_change+0.1n} {d_new*vdd})
Rd0 d0_s D0 200
Vce ce_s 0 pwl(0 {ce_old*vdd} {t_change-0.1n} {ce_old*vdd} {t_change+0.1n} {ce_new*vdd})
Rce ce_s CE 200
Va0 a0_s 0 pwl(0 {a_old*vdd} {t_change-0.1n} {a_old*vdd} {t_change+0.1n} {a_new*vdd})
Ra0 a0_s A0 200
Rwe VSS WE 200
Rhdr VSS HDR_B 200
Riso VSS ISO 200
Rrdy VDD RDY_I 200

* ---- periphery ---------------------------------------------------------------------------------
xhdr HDR_B VDD VDDP VSS header
xtc CLK CE WE RDY_I ISO A0 VSS VSS VSS D0 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 RDEN WREN WEN SAE PRE_B VDDP VSS timing_ctrl
* each DQ into a write driver's data gates, RDEN into the decoder
Cl_dq0 DQ0 VSS 5f
Cl_rden RDEN VSS 20f
* AQ0 into the decoder's input inverter and predecode NAND2s
Cl_aq0 AQ0 VSS 20f

.save v(DQ0) v(xtc.rd_q) v(AQ0)

.control
set num_threads=1
option trtol=1
let vh = vddc/2

* ---- cases 0 to 11 -----------------------------------------------------------------------------
* Bits of the case number: old level (bit 0), hold (bit 1), and the pin above them (0 D0, 1 CE,
* 2 A0). The
* edge under test is the second, at 80 ns. Setup: the pin moves before it and the flop must
* take the new level. Hold: the pin moves after it and the flop must keep the old level.
set setup_d  = -9
set hold_d   = -9
set setup_ce = -9
set hold_ce  = -9
set setup_a  = -9
set hold_a   = -9
set misses   = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11
  let cv = $c
  let o = cv - 2*floor(cv/2)
  let n = 1 - o
  let hold = floor(cv/2) - 2*floor(cv/4)
  let pin = floor(cv/4)
  set o = "$&o"
  set hold = "$&hold"
  set pin = "$&pin"
  alterparam d_old = 0
  alterparam d_new = 0
  alterparam ce_old = 1
  alterparam ce_new = 1
  alterparam a_old = 0
  alterparam a_new = 0
  if $pin = 0
    alterparam d_old = $&o
    alterparam d_new = $&n
  end
  if $pin = 1
    alterparam ce_old = $&o
    alterparam ce_new = $&n
  end
  if $pin = 2
    alterparam a_old = $&o
    alterparam a_new = $&n
  end

  * time from the edge: must pass at hi and fail at lo, then 8 halvings
  set lo = -2e-9
  set hi = 4e-9
  set step = 0
  repeat 10
    if $step = 0
      let t = $hi
    else
      if $step = 1
        let t = $lo
      else
        let t = ($lo + $hi)/2
      end
    end
    if $hold = 1
      let tc = 80e-9 + t
    else
      let tc = 80e-9 - t
    end
    set t = "$&t"
    alterparam t_change = $&tc
    reset
    tran 10p 86n 0 0.1n
    if $pin = 0
      meas tran q_end find v(DQ0) at=85n
    end
    if $pin = 1
      meas tran q_end find v(xtc.rd_q) at=85n
    end
    if $pin = 2
      meas tran q_end find v(AQ0) at=85n
    end
    let got = q_end gt vh
    if $hold = 1
      let pass = got eq $o
    else
      let pass = got eq (1 - $o)
    end
    if $step = 0
      if pass = 0
        let m = $misses + 1
        set misses = "$&m"
      end
    end
    if $step = 1
      if pass = 1
        let m = $misses + 1
        set misses = "$&m"
      end
    end
    if $step > 1
      if pass = 1
        set hi = "$t"
      else
        set lo = "$t"
      end
    end
    let s1 = $step + 1
    set step = "$&s1"
  end

  * worst of the two levels for each pin and check
  let r = $hi * 1e9
  let cat = floor(cv/2)
  if cat = 0
    if r gt $setup_d
      set setup_d = "$&r"
    end
  end
  if cat = 1
    if r gt $hold_d
      set hold_d = "$&r"
    end
  end
  if cat = 2
    if r gt $setup_ce
      set setup_ce = "$&r"
    end
  end
  if cat = 3
    if r gt $hold_ce
      set hold_ce = "$&r"
    end
  end
  if cat = 4
    if r gt $setup_a
      set setup_a = "$&r"
    end
  end
  if cat = 5
    if r gt $hold_a
      set hold_a = "$&r"
    end
  end
end

* ---- figures -----------------------------------------------------------------------------------
let setup_d_ns  = $setup_d
let hold_d_ns   = $hold_d
let setup_ce_ns = $setup_ce
let hold_ce_ns  = $hold_ce
let setup_a_ns  = $setup_a
let hold_a_ns   = $hold_a
let bracket_misses = $misses
print setup_d_ns hold_d_ns setup_ce_ns hold_ce_ns setup_a_ns hold_a_ns bracket_misses
.endc
.end
