* bitcell8t_disturb -- a read through the 8T cell's port does not disturb its core.
* budget: points=17000 iterations=39000 (per analysis, flow/ngspice.tcl: 4x the most seen, 4026 points and 9595 iterations)
* 1. Hold SNM of the core (butterfly, rotated-axis method of bitcell_butterfly.cir, same grid:
*    short=1 -> 2*VDD/100) with the read port idle (RWL = 0) and active (RWL = VDD, RBL = VDD):
*    hold_snm_mv, hold_snm_rwl_mv, and their difference snm_rwl_delta_mv. WL = 0, BL = BLB = VDD.
*    The port only loads QB with MR2's gate, so the two are equal: read SNM = hold SNM.
* 2. Transient read: X1 stores 0 on the BL side (QB = VDD: RBL discharges), X2 stores 1 (QB = 0: RBL
*    stays); each RBL is precharged to VDD by a switch that opens p_pw before RWL rises, and loaded
*    by 127 unselected cells of the worst data (m=127, QB = VDD: they leak). RWL rises at 1 ns (50 ps
*    edges) for p_wl. Moves of Q and QB of both cells from their values just before RWL rose:
*    dq_max_mv  the largest, over the pulse and 0.5 ns after, edges included (RN's step couples
*               through MR2's gate: QB of X1 is kicked ABOVE VDD at the RWL edge, away from its trip);
*    dq_high_mv the largest while RWL is high (0.1 ns after its rise to 0.1 ns before its fall),
*               i.e. while RBL discharges;
*    dq_trip_mv the largest move TOWARD the trip point (X1: Q up or QB down; X2: Q down or QB up),
*               over the whole window.
*    rbl_droop1_mv: X2's RBL fall while RWL is high (a read of 1: the 127 cells' leakage and RWL's
*    coupling; cells-only load: no column wire).
* 3. dq6t_mv: Q of a 6T cell (cells/bitcell) during its read (WL = BL = VDD, Q = 0, DC): the read
*    disturbance the 8T port removes.
.include setup.inc
VDD vdd 0 {vdd}
VSS vss 0 0
VWL wl 0 0
VBL bl 0 {vdd}
VBLB blb 0 {vdd}
* ---- 1. butterfly on XB
VRWLB rwlb 0 0
XB bl blb wl vdd rwlb vdd vss bitcell8t
Vc c 0 0
Bq fq 0 V=v(xb.qb)-v(c)
Bqb fqb 0 V=v(xb.q)+v(c)
Rq fq xb.q 1e-3
Rqb fqb xb.qb 1e12
* ---- 2. transient read of X1 (stores 0) and X2 (stores 1)
.param t0=1n tr=50p
.csparam t0=1e-9
VRWL rwl 0 PULSE(0 {vdd} {t0-tr/2} {tr} {tr} {p_wl-tr} 100n)
VPC pc 0 PULSE({vdd} 0 {t0-p_pw-tr/2} {tr} {tr} 100n 200n)
.model swpc sw vt={vdd/2} vh=0 ron=100 roff=1e12
S1 rbl1 vdd pc 0 swpc
S2 rbl2 vdd pc 0 swpc
X1 bl blb wl rbl1 rwl vdd vss bitcell8t
X2 bl blb wl rbl2 rwl vdd vss bitcell8t
XL1 bl blb wl rbl1 vss vdd vss bitcell8t m=127
XL2 bl blb wl rbl2 vss vdd vss bitcell8t m=127
* ---- 3. the 6T read bump
VWL6 wl6 0 {vdd}
X6 bl blb wl6 vdd vss bitcell
.nodeset v(x1.q)=0 v(x1.qb)={vdd} v(x2.q)={vdd} v(x2.qb)=0 v(xl1.q)=0 v(xl1.qb)={vdd}
+ v(xl2.q)=0 v(xl2.qb)={vdd} v(x6.q)=0 v(x6.qb)={vdd} v(rbl1)={vdd} v(rbl2)={vdd}
.control
let npt = 100
if short = 0
  let npt = 600
end
let st = 2*vdd0/npt
let lo = -vdd0
let hi = vdd0 + st/2
let h = npt/2
let k = 0
while k < 2
  if k = 0
    alter vrwlb dc = 0
  else
    alter vrwlb dc = $&vdd0
  end
  alter rq 1e-3
  alter rqb 1e12
  dc vc $&lo $&hi $&st
  rusage totiter traniter tranpoints
  let sa = v(xb.q)+v(xb.qb)
  set pa = "$curplot"
  alter rq 1e12
  alter rqb 1e-3
  dc vc $&lo $&hi $&st
  rusage totiter traniter tranpoints
  let d = ({$pa}.sa - (v(xb.q)+v(xb.qb)))/2
  let d1 = d[h,npt]
  let d0 = -d[0,h]
  let s = 1000*min(vecmax(d1), vecmax(d0))
  set sv = "$&s"
  setplot const
  destroy all
  if k = 0
    let hs0 = $sv
  else
    let hs1 = $sv
  end
  let k = k + 1
end
let dsnm = hs1 - hs0
echo "RESULT hold_snm_mv $&hs0"
echo "RESULT hold_snm_rwl_mv $&hs1"
echo "RESULT snm_rwl_delta_mv $&dsnm"
* ---- transient (butterfly sources off)
alter rq 1e12
alter rqb 1e12
op
rusage totiter traniter tranpoints
let q6 = 1000*v(x6.q)
echo "RESULT dq6t_mv $&q6"
tran 1p 4n
rusage totiter traniter tranpoints
let tb = t0 - 5e-11
let te = t0 + p_wl + 5e-10
let th1 = t0 + 1e-10
let th2 = t0 + p_wl - 1e-10
meas tran q1b find v(x1.q) at=$&tb
meas tran qb1b find v(x1.qb) at=$&tb
meas tran q2b find v(x2.q) at=$&tb
meas tran qb2b find v(x2.qb) at=$&tb
* any move, and the move toward each cell's trip point (X1: Q up, QB down; X2: Q down, QB up)
let e1 = abs(v(x1.q) - q1b)
let e2 = abs(v(x1.qb) - qb1b)
let e3 = abs(v(x2.q) - q2b)
let e4 = abs(v(x2.qb) - qb2b)
let f1 = max(v(x1.q) - q1b, qb1b - v(x1.qb))
let f2 = max(q2b - v(x2.q), v(x2.qb) - qb2b)
meas tran m1 max e1 from=$&tb to=$&te
meas tran m2 max e2 from=$&tb to=$&te
meas tran m3 max e3 from=$&tb to=$&te
meas tran m4 max e4 from=$&tb to=$&te
meas tran h1 max e1 from=$&th1 to=$&th2
meas tran h2 max e2 from=$&th1 to=$&th2
meas tran h3 max e3 from=$&th1 to=$&th2
meas tran h4 max e4 from=$&th1 to=$&th2
meas tran g1 max f1 from=$&tb to=$&te
meas tran g2 max f2 from=$&tb to=$&te
let dq = 1000*max(max(m1, m2), max(m3, m4))
let dqh = 1000*max(max(h1, h2), max(h3, h4))
let dqt = 1000*max(max(g1, g2), 0)
meas tran rbl2a find v(rbl2) at=$&th2
meas tran rbl2b find v(rbl2) at=$&tb
let droop = 1000*(rbl2b - rbl2a)
echo "RESULT dq_max_mv $&dq"
echo "RESULT dq_high_mv $&dqh"
echo "RESULT dq_trip_mv $&dqt"
echo "RESULT rbl_droop1_mv $&droop"
.endc
.end
