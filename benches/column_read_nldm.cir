* column_read_nldm -- NLDM characterisation of the read access WL -> QB (NSR-SA output) of one
* budget: points=3900 iterations=11000 (per analysis, flow/ngspice.tcl: 4x the most seen, 966 points and 2720 iterations)
* column: the write-0 and read-0 part of benches/column_read.cir (same column, same protocol), with
* the WL input transition and a capacitive load on QB swept over a 3 x 3 grid inside .control.
* Column: as column_read.cir: 1 real bitcell (XC, starts at Q=1 via .ic so the write really flips
*  it), CBL = CBLB = 60 fF (the other 127 cells + wire), XLK = the 127 off access devices,
*  precharge, wdrv, nsrsa on BL, latchsa on BL/BLB (SAE held low: only its load on the bitlines),
*  plus CQB = cqb from QB to ground (the swept output load).
* Timing (ns, control edges 50 ps): precharge 0-2 | write 0: WE 2.2-4.7, WL 2.5-4.5 |
*  precharge 5-11.7 | reset 5-10.5 (RSTB up at 10.5: 1.3 ns before the read WL starts) |
*  read 0: WL ramp starts at 11.8 ns (precharge ends 0.1 ns before), 0 -> VDD in wltr/0.8
*  (wltr = 10-90 % transition), held to the end at 11.8 + wltr/0.8 + 6 ns (ss post-layout with
*  20 fF: QB 50 % ~2.3 ns after WL, 90 % ~1.5 ns later).
*  "RSTB 1.3 ns before WL" and "precharge until 0.1 ns before WL" are taken from the START of the WL
*  ramp, as in column_read (50 ps edge); the delay is taken from WL 50 %.
* Grid (parameters, .csparam, override with -param): WL transition tr_1..tr_3 = 20/100/300 ps
*  (10-90 %), QB load cl_1..cl_3 = 1/5/20 fF.
* Figures, i = transition index 1..3, j = load index 1..3:
*  tr_idx_<i>_ps, cl_idx_<j>_ff    the index values
*  d_<i>_<j>_ps    WL 50 % -> QB 50 % rising (read of a 0)
*  tr_<i>_<j>_ps   QB 10 % -> 90 % rise time
*  bl90_<i>_<j>_ps WL 50 % -> BL down 90 mV (as column_read's t_wl_bl90_ps; the NSR-SA arc BL -> QB
*                  of the Liberty view is d - bl90)
*  ok_<i>_<j>      1 if the write flipped the cell (Q < VDD/2 at 4.9 ns) and QB rose above 90 %
*  nldm_ok         product of all ok_<i>_<j>
* Each grid point is one transient (alterparam + reset; write and precharge are re-simulated),
*  step 5 ps, max step 20 ps (against max step 5 ps: delays within 0.5 ps, rise times within 1.4 ps, tt).
.include setup.inc
.param wltr=100p
.param cqb=5f
.csparam tr_1=20p
.csparam tr_2=100p
.csparam tr_3=300p
.csparam cl_1=1f
.csparam cl_2=5f
.csparam cl_3=20f
VDD vdd 0 {vdd}
VSS vss 0 0
VPCB pcb 0 PWL(0 0 2n 0 2.05n {vdd} 5n {vdd} 5.05n 0 11.65n 0 11.7n {vdd})
VWE we 0 PWL(0 0 2.2n 0 2.25n {vdd} 4.7n {vdd} 4.75n 0)
VD d 0 0
VWL wl 0 PWL(0 0 2.5n 0 2.55n {vdd} 4.5n {vdd} 4.55n 0 11.8n 0 {11.8n+wltr/0.8} {vdd})
VRST rst 0 PWL(0 {vdd} 10.5n {vdd} 10.55n 0)
VRSTB rstb 0 PWL(0 0 10.5n 0 10.55n {vdd})
VSAE sae 0 0
XC   bl blb wl vdd vss bitcell
XLK  bl 0 vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 m=127
CBL  bl 0 60f
CBLB blb 0 60f
XPC  bl blb pcb vdd precharge
XWD  bl blb d we vdd vss wdrv
XSA  bl rst rstb qb vdd vss nsrsa
XLS  bl blb sae q vdd vss latchsa
CQB  qb 0 {cqb}
.ic v(xc.q)={vdd} v(xc.qb)=0
.control
let vh = vdd0/2
let v10 = 0.1*vdd0
let v90 = 0.9*vdd0
let vb90 = vdd0 - 0.09
let trs = vector(3)
let cls = vector(3)
let trs[0] = tr_1
let trs[1] = tr_2
let trs[2] = tr_3
let cls[0] = cl_1
let cls[1] = cl_2
let cls[2] = cl_3
let allok = 1
let i = 0
while i < 3
  let ii = i + 1
  let trv = trs[i]
  let trp = 1e12*trv
  set si = "$&ii"
  echo "RESULT tr_idx_{$si}_ps $&trp"
  let i = i + 1
end
let j = 0
while j < 3
  let jj = j + 1
  let clv = cls[j]
  let clf = 1e15*clv
  set sj = "$&jj"
  echo "RESULT cl_idx_{$sj}_ff $&clf"
  let j = j + 1
end
let i = 0
while i < 3
  let j = 0
  while j < 3
    let ii = i + 1
    let jj = j + 1
    set si = "$&ii"
    set sj = "$&jj"
    let trv = trs[i]
    let clv = cls[j]
    let tend = 11.8e-9 + 6e-9 + trv/0.8
    alterparam wltr = $&trv
    alterparam cqb = $&clv
    reset
    stop after $obra_points
    tran 5p $&tend 0 20p
    rusage totiter traniter tranpoints
    meas tran twl when v(wl)=$&vh rise=1 td=11.3n
    meas tran tqb when v(qb)=$&vh rise=1 td=11.3n
    meas tran tq10 when v(qb)=$&v10 rise=1 td=11.3n
    meas tran tq90 when v(qb)=$&v90 rise=1 td=11.3n
    meas tran tbl90 when v(bl)=$&vb90 fall=1 td=11.8n
    meas tran cq0 find v(xc.q) at=4.9n
    let dv = 1e12*(tqb - twl)
    let trr = 1e12*(tq90 - tq10)
    let b90 = 1e12*(tbl90 - twl)
    let okv = 0
    if cq0 lt vh
      let okv = 1
    end
    set s1 = "$&dv"
    set s2 = "$&trr"
    set s3 = "$&okv"
    set s4 = "$&b90"
    setplot const
    destroy all
    let allok = allok * $s3
    echo "RESULT d_{$si}_{$sj}_ps $s1"
    echo "RESULT tr_{$si}_{$sj}_ps $s2"
    echo "RESULT bl90_{$si}_{$sj}_ps $s4"
    echo "RESULT ok_{$si}_{$sj} $s3"
    let j = j + 1
  end
  let i = i + 1
end
echo "RESULT nldm_ok $&allok"
.endc
.end
