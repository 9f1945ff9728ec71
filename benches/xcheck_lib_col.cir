* xcheck_lib_col -- the Liberty read arcs of array16 (views/lib/array16_<c>.lib) at the table's centre point and its
* corner point (1,1), on a column of 128 EXTRACTED bitcells (issue 20: a second, independent simulation; nothing shared
* with benches/column_char.cir or flow/bench.tcl: own drivers, own sequence, own measures).
* Why (1,1) and not (3,3): the planted fault of issue 20 is on entry (1,1), and (1,1) (fastest edge, smallest load) is
* where the cell, the bitline and the amplifier alone set the delay, the part of the table a load or slope error in
* characterisation does not mask; (3,3) adds mostly the output's own RC, which the centre point already samples.
* Parameters (tests/xcheck_liberty.tcl -params LIB, read from the Liberty file): p_rst (RST min_pulse_width_high),
*  p_rw (RSTB setup_rising to WL<i>), p_pw (PCB setup_rising to WL<i>), p_wl (WL<i> min_pulse_width_high), tr_c/cl_c
*  (index 2 of the WL->QB template), tr_k/cl_k (index 1); the Makefile adds tsae (SAE rises tsae after the WL start:
*  the strobe time the library's SAE->Q table was made at; the Liberty file does not state it) and tsp.
* Two columns share WL, PCB, RST, RSTB, SAE, each: the read cell (extracted bitcell), 127 more extracted bitcells
*  (build/bitcell/bitcell_pex.spice, one instance m=127, word line at VSS, storing 1 on the BL side: the slow side for
*  a read of 0), the extracted precharge, write driver (idle: D, WE low), NSR-SA on BL (load cl on QB) and latch SA
*  on BL/BLB (load cl on Q). Column A's read cell stores 0 (QB rises: WL -> QB, then RSTB -> QB at the next reset),
*  column B's stores 1 (QB must stay low; the latch's Q rises: SAE -> Q, then PCB -> Q at the next precharge start).
* Every arc input is driven by the kit's inverter (xcinv) from a ramp; the 10-90 % transition at the pin is measured
*  and printed, and the test interpolates the table at it. Two transients (alterparam): point c (tr_c, cl_c) and
*  point k (tr_k, cl_k). In each, t = cycle start = precharge start, reset = RST high and RSTB low:
*  cycle 0 from the operating point (reset): release p_rst, PCB rises p_pw before WL rises at p_rst + p_rw, WL high
*          p_wl; no strobe (as the library's WL -> QB tables: the strobe changes the QB delay, printed apart)
*  cycle 1 at T1 = p_rst + p_rw + 3.5 ns: PCB falls, RST rises, RSTB falls (the point's edges: RSTB -> QB of A);
*          the same read, now with SAE rising tsae after the WL start, falling 0.1 ns after WL falls
*  cycle 2 at T2, tsp after SAE fell (the library's PCB -> Q comment: "SAE fell 0.2 ns before"; tsp from the
*          Makefile): PCB falls (the point's edge: PCB -> Q of B), RST rises, RSTB falls; the same read with the strobe,
*          the next precharge start T3 3.5 ns after the WL start (SAE falling alone must leave Q high); end 1 ns later
* Figures (XC name value; ps; p = c or k):
*  wl_tin_<p>, d_wlqb_<p>, tr_wlqb_<p>     WL 10-90 % at the pin; WL 50 % -> QB(A) 50 % rise; QB 10-90 %
*  rstb_tin_<p>, d_rqb_<p>, tf_rqb_<p>     RSTB 90-10 %; RSTB 50 % fall -> QB(A) 50 % fall; QB 90-10 %
*  sae_tin_<p>, d_sq_<p>, tr_sq_<p>        SAE 10-90 %; SAE 50 % rise -> Q(B) 50 % rise; Q 10-90 %
*  pcb_tin_<p>, d_pq_<p>, tf_pq_<p>        PCB 90-10 %; PCB 50 % fall -> Q(B) 50 % fall; Q 90-10 %
*  d_sq_<p>_<k>, tr_sq_<p>_<k>, d_pq_<p>_<k>, tf_pq_<p>_<k>   the same on the copy loaded as Q<k> (cl + cwq<k>)
*  d_wlqb_sae_<p>                          WL -> QB(A) of cycle 1 (strobe on): information
*  ok_<p>        1 if both reads were right: QB(A) passed VDD/2 within p_wl of WL 50 % in both cycles and fell below
*                10 % in the reset after each, QB(B) never passed VDD/2, Q(B) passed 90 % in cycle 1, Q(A) stayed low
*  sense facts, 1 if held (the output edge each input edge produces; the other edge moves nothing):
*  wlrise_qbrise_<p> / wlfall_qbhold_<p>    WL rising raised QB(A); WL falling left it high until the reset
*  rstbfall_qbfall_<p> / rstbrise_qbhold_<p> RSTB falling lowered QB(A); RSTB rising (release) left it low to the WL rise
*  saerise_qrise_<p> / saefall_qhold_<p>    SAE rising raised Q(B); SAE falling (cycle 2) left it high to the precharge start
*  pcbfall_qfall_<p> / pcbrise_qhold_<p>    PCB falling lowered Q(B); PCB rising (cycle 1) left it low until SAE rose
*  q_nostrobe_<p>   1 if Q(B) passed VDD/2 in cycle 0 with SAE low (the latch follows BLB while SAE is low): information
* xcheck cells: bitcell precharge wdrv nsrsa latchsa
* xcheck budget: points=4800
.param trin={tr_c} cl={cl_c}
.param kw={trin > 50p ? 3.8 : 1.6} kb={trin > 50p ? 4.1 : 1.0} ks={trin > 50p ? 3.7 : 1.0} kp={trin > 50p ? 4.4 : 1.0}
.param rw={trin*kw} rb={trin*kb} rs={trin*ks} rp={trin*kp} rn=50p
.param T1={p_rst+p_rw+3.5n} T2={T1+p_rst+p_rw+p_wl+0.1n+tsp} T3={T2+p_rst+p_rw+3.5n}
.param tend={T3+1n}
.csparam T1={T1} T2={T2} T3={T3} tend={tend}
VT vt 0 {vdd}
VX vx 0 {vdd}
VDR vdrv 0 {vdd}
.subckt xcinv in out vp vn wn=1u
XMN out in vn vn sg13_lv_nmos w={wn} l=0.13u
XMP out in vp vp sg13_lv_pmos w={2*wn} l=0.13u
.ends
* column A (reads 0) and column B (reads 1)
XCA bla blba wl vt 0 bitcell
XMA bla blba 0 vx 0 bitcell m=127
XPA bla blba pcb vt precharge
XWA bla blba 0 0 vt 0 wdrv
XSA bla rst rstb qba vt 0 nsrsa
XLA bla blba sae qa vt 0 latchsa
CQBA qba 0 {cl}
CQA qa 0 {cl}
XCB blb blbb wl vt 0 bitcell
XMB blb blbb 0 vx 0 bitcell m=127
XPB blb blbb pcb vt precharge
XWB blb blbb 0 0 vt 0 wdrv
XSB blb rst rstb qbb vt 0 nsrsa
XLB blb blbb sae qb vt 0 latchsa
CQBB qbb 0 {cl}
CQB qb 0 {cl}
* the latch SA once more for each Q<k> of array16, its output loaded by cl + that pin's wiring in the extracted tile
* (cwq<k>, -param from tests/xcheck_liberty.tcl -qwire: every top-level capacitor on Q<k>, its neighbours' tracks held
* quiet: the worst word), on ideal copies of column B's bitlines (so that the bitlines carry one latch, as in the array)
EQL qbl 0 blb 0 1
EQLB qblb 0 blbb 0 1
XLQ0 qbl qblb sae q0 vt 0 latchsa
XLQ1 qbl qblb sae q1 vt 0 latchsa
XLQ2 qbl qblb sae q2 vt 0 latchsa
XLQ3 qbl qblb sae q3 vt 0 latchsa
XLQ4 qbl qblb sae q4 vt 0 latchsa
XLQ5 qbl qblb sae q5 vt 0 latchsa
XLQ6 qbl qblb sae q6 vt 0 latchsa
XLQ7 qbl qblb sae q7 vt 0 latchsa
CQ0 q0 0 {cl+cwq0}
CQ1 q1 0 {cl+cwq1}
CQ2 q2 0 {cl+cwq2}
CQ3 q3 0 {cl+cwq3}
CQ4 q4 0 {cl+cwq4}
CQ5 q5 0 {cl+cwq5}
CQ6 q6 0 {cl+cwq6}
CQ7 q7 0 {cl+cwq7}
.ic v(xca.q.n0)=0 v(xca.qb)={vdd} v(xcb.q.n0)={vdd} v(xcb.qb)=0
.ic v(xma.q.n0)={vdd} v(xma.qb)=0 v(xmb.q.n0)={vdd} v(xmb.qb)=0
* drivers (inputs are the complement of the pin)
XDW wli wl vdrv 0 xcinv wn=1u
VWI wli 0 PWL(0 {vdd} {p_rst+p_rw} {vdd} {p_rst+p_rw+rw} 0 {p_rst+p_rw+p_wl} 0 {p_rst+p_rw+p_wl+rn} {vdd}
+ {T1+p_rst+p_rw} {vdd} {T1+p_rst+p_rw+rw} 0 {T1+p_rst+p_rw+p_wl} 0 {T1+p_rst+p_rw+p_wl+rn} {vdd}
+ {T2+p_rst+p_rw} {vdd} {T2+p_rst+p_rw+rn} 0 {T2+p_rst+p_rw+p_wl} 0 {T2+p_rst+p_rw+p_wl+rn} {vdd})
XDB rstbi rstb vdrv 0 xcinv wn=3u
VBI rstbi 0 PWL(0 {vdd} {p_rst} {vdd} {p_rst+rn} 0 {T1} 0 {T1+rb} {vdd} {T1+p_rst} {vdd} {T1+p_rst+rn} 0
+ {T2} 0 {T2+rn} {vdd} {T2+p_rst} {vdd} {T2+p_rst+rn} 0 {T3} 0 {T3+rn} {vdd})
* RST rises with RSTB falling at T1 (the library's RSTB -> QB arc: "RST (rising with it)"): its driver's input falls
* over the same ramp as RSTB's rises, so both cross 50 % together (the RST driver's load is a third of RSTB's)
XDR rsti rst vdrv 0 xcinv wn=1u
VRI rsti 0 PWL(0 0 {p_rst} 0 {p_rst+rn} {vdd} {T1} {vdd} {T1+rb} 0 {T1+p_rst} 0 {T1+p_rst+rn} {vdd}
+ {T2} {vdd} {T2+rn} 0 {T2+p_rst} 0 {T2+p_rst+rn} {vdd} {T3} {vdd} {T3+rn} 0)
XDP pcbi pcb vdrv 0 xcinv wn=2u
VPI pcbi 0 PWL(0 {vdd} {p_rst+p_rw-p_pw} {vdd} {p_rst+p_rw-p_pw+rn} 0 {T1} 0 {T1+rp} {vdd}
+ {T1+p_rst+p_rw-p_pw} {vdd} {T1+p_rst+p_rw-p_pw+rn} 0 {T2} 0 {T2+rp} {vdd}
+ {T2+p_rst+p_rw-p_pw} {vdd} {T2+p_rst+p_rw-p_pw+rn} 0 {T3} 0 {T3+rn} {vdd})
XDS saei sae vdrv 0 xcinv wn=3u
VSI saei 0 PWL(0 {vdd} {T1+p_rst+p_rw+tsae} {vdd} {T1+p_rst+p_rw+tsae+rs} 0
+ {T1+p_rst+p_rw+p_wl+0.1n} 0 {T1+p_rst+p_rw+p_wl+0.1n+rn} {vdd}
+ {T2+p_rst+p_rw+tsae} {vdd} {T2+p_rst+p_rw+tsae+rn} 0
+ {T2+p_rst+p_rw+p_wl+0.1n} 0 {T2+p_rst+p_rw+p_wl+0.1n+rn} {vdd})
* the trapezoidal method at a 50 ps largest step (as the tile deck)
.options klu reltol=1e-4
.control
save v(wl) v(rstb) v(pcb) v(sae) v(qba) v(qbb) v(qa) v(qb) v(xca.q.n0) v(xcb.q.n0)
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
let vh = vdd/2
let v10 = 0.1*vdd
let v90 = 0.9*vdd
let pass = 0
while pass lt 2
  if pass = 0
    set ps = "c"
  else
    set ps = "k"
    alterparam trin = $&tr_k
    alterparam cl = $&cl_k
    reset
    stop after $xc_points
  end
  tran 20p $&tend 0 50p
  let ok = 1
  let tw0 = p_rst + p_rw
  let tw1 = T1 + p_rst + p_rw
  * ---- WL -> QB(A), cycle 0
  meas tran w50 when v(wl)=$&vh rise=1
  meas tran w10 when v(wl)=$&v10 rise=1
  meas tran w90 when v(wl)=$&v90 rise=1
  let x = 1e12*(w90 - w10)
  echo "XC wl_tin_{$ps} $&x"
  let tacc = w50 + p_wl
  meas tran qmx max v(qba) from=$&tw0 to=$&tacc
  if qmx gt vh
    meas tran q50 when v(qba)=$&vh rise=1
    meas tran q10 when v(qba)=$&v10 rise=1
    meas tran q90 when v(qba)=$&v90 rise=1
    let x = 1e12*(q50 - w50)
    echo "XC d_wlqb_{$ps} $&x"
    let x = 1e12*(q90 - q10)
    echo "XC tr_wlqb_{$ps} $&x"
    echo "XC wlrise_qbrise_{$ps} 1"
    let q90w = q90
  else
    let q90w = 0
    let ok = 0
    echo "XC wlrise_qbrise_{$ps} 0"
  end
  let tl = tw0 + p_wl + 0.3e-9
  if q90w gt tl
    let tl = q90w + 0.1e-9
  end
  let tb = T1 - 20e-12
  meas tran qmn min v(qba) from=$&tl to=$&tb
  let x = qmn gt v90
  echo "XC wlfall_qbhold_{$ps} $&x"
  * ---- RSTB -> QB(A), the reset at T1
  let ta = T1 - 20e-12
  meas tran b50 when v(rstb)=$&vh fall=1 td=$&ta
  meas tran b90 when v(rstb)=$&v90 fall=1 td=$&ta
  meas tran b10 when v(rstb)=$&v10 fall=1 td=$&ta
  let x = 1e12*(b10 - b90)
  echo "XC rstb_tin_{$ps} $&x"
  let tr1 = T1 + p_rst - 0.1e-9
  meas tran qmx find v(qba) at=$&tr1
  if qmx lt v10
    meas tran f50 when v(qba)=$&vh fall=1 td=$&ta
    meas tran f90 when v(qba)=$&v90 fall=1 td=$&ta
    meas tran f10 when v(qba)=$&v10 fall=1 td=$&ta
    let x = 1e12*(f50 - b50)
    echo "XC d_rqb_{$ps} $&x"
    let x = 1e12*(f10 - f90)
    echo "XC tf_rqb_{$ps} $&x"
    echo "XC rstbfall_qbfall_{$ps} 1"
  else
    let ok = 0
    echo "XC rstbfall_qbfall_{$ps} 0"
  end
  let trl = T1 + p_rst + 0.2e-9
  meas tran qmx max v(qba) from=$&trl to=$&tw1
  let x = qmx lt v10
  echo "XC rstbrise_qbhold_{$ps} $&x"
  * ---- cycle 1 (strobe on): the read again, SAE -> Q(B)
  meas tran w50 when v(wl)=$&vh rise=2
  let tacc = w50 + p_wl
  meas tran qmx max v(qba) from=$&tw1 to=$&tacc
  if qmx gt vh
    meas tran q50 when v(qba)=$&vh rise=2
    let x = 1e12*(q50 - w50)
    echo "XC d_wlqb_sae_{$ps} $&x"
  else
    let ok = 0
  end
  meas tran qmx max v(qbb) from=0 to=$&T3
  if qmx gt vh
    let ok = 0
  end
  meas tran qmx max v(qa) from=$&tw1 to=$&T3
  if qmx gt vh
    let ok = 0
  end
  * the latch is transparent while SAE is low: in cycle 0 (no strobe) Q(B) follows BLB; information
  meas tran qmx max v(qb) from=$&tw0 to=$&T1
  let x = qmx gt vh
  echo "XC q_nostrobe_{$ps} $&x"
  meas tran s50 when v(sae)=$&vh rise=1
  meas tran s10 when v(sae)=$&v10 rise=1
  meas tran s90 when v(sae)=$&v90 rise=1
  let x = 1e12*(s90 - s10)
  echo "XC sae_tin_{$ps} $&x"
  meas tran qmx max v(qb) from=$&tw1 to=$&T2
  if qmx gt v90
    meas tran q50 when v(qb)=$&vh rise=1 td=$&tw1
    meas tran q10 when v(qb)=$&v10 rise=1 td=$&tw1
    meas tran q90 when v(qb)=$&v90 rise=1 td=$&tw1
    let x = 1e12*(q50 - s50)
    echo "XC d_sq_{$ps} $&x"
    let x = 1e12*(q90 - q10)
    echo "XC tr_sq_{$ps} $&x"
    echo "XC saerise_qrise_{$ps} 1"
  else
    let ok = 0
    echo "XC saerise_qrise_{$ps} 0"
  end
  let tsf = T2 + p_rst + p_rw + p_wl + 0.5e-9
  let tb = T3 - 20e-12
  meas tran qmn min v(qb) from=$&tsf to=$&tb
  let x = qmn gt v90
  echo "XC saefall_qhold_{$ps} $&x"
  let tpa = tw1 - p_pw + 0.1e-9
  meas tran qmx max v(qb) from=$&tpa to=$&s50
  let x = qmx lt v10
  echo "XC pcbrise_qhold_{$ps} $&x"
  * ---- PCB -> Q(B), the precharge start at T2
  let ta = T2 - 20e-12
  meas tran p50 when v(pcb)=$&vh fall=1 td=$&ta
  meas tran p90 when v(pcb)=$&v90 fall=1 td=$&ta
  meas tran p10 when v(pcb)=$&v10 fall=1 td=$&ta
  let x = 1e12*(p10 - p90)
  echo "XC pcb_tin_{$ps} $&x"
  let te = T2 + p_rst
  meas tran qmx find v(qb) at=$&te
  if qmx lt v10
    meas tran f50 when v(qb)=$&vh fall=1 td=$&ta
    meas tran f90 when v(qb)=$&v90 fall=1 td=$&ta
    meas tran f10 when v(qb)=$&v10 fall=1 td=$&ta
    let x = 1e12*(f50 - p50)
    echo "XC d_pq_{$ps} $&x"
    let x = 1e12*(f10 - f90)
    echo "XC tf_pq_{$ps} $&x"
    echo "XC pcbfall_qfall_{$ps} 1"
  else
    let ok = 0
    echo "XC pcbfall_qfall_{$ps} 0"
  end
  * ---- the same two arcs on each pin's copy (SAE and PCB edges as above)
  foreach kq 0 1 2 3 4 5 6 7
    meas tran qmx max v(q{$kq}) from=$&tw1 to=$&T2
    if qmx gt v90
      meas tran q50 when v(q{$kq})=$&vh rise=1 td=$&tw1
      meas tran q10 when v(q{$kq})=$&v10 rise=1 td=$&tw1
      meas tran q90 when v(q{$kq})=$&v90 rise=1 td=$&tw1
      let x = 1e12*(q50 - s50)
      echo "XC d_sq_{$ps}_{$kq} $&x"
      let x = 1e12*(q90 - q10)
      echo "XC tr_sq_{$ps}_{$kq} $&x"
    else
      let ok = 0
    end
    meas tran qmx find v(q{$kq}) at=$&te
    if qmx lt v10
      meas tran f50 when v(q{$kq})=$&vh fall=1 td=$&ta
      meas tran f90 when v(q{$kq})=$&v90 fall=1 td=$&ta
      meas tran f10 when v(q{$kq})=$&v10 fall=1 td=$&ta
      let x = 1e12*(f50 - p50)
      echo "XC d_pq_{$ps}_{$kq} $&x"
      let x = 1e12*(f10 - f90)
      echo "XC tf_pq_{$ps}_{$kq} $&x"
    else
      let ok = 0
    end
  end
  * the cells kept their data
  meas tran ca find v(xca.q.n0) at=$&te
  meas tran cb find v(xcb.q.n0) at=$&te
  if ca gt v10
    let ok = 0
  end
  if cb lt v90
    let ok = 0
  end
  echo "XC ok_{$ps} $&ok"
  let n = length(time)
  echo "XC n_points_{$ps} $&n"
  let pass = pass + 1
end
.endc
.end
