* bitcell_butterfly -- read SNM (WL=VDD, BL=BLB=VDD) and hold SNM (WL=0) of one bitcell.
* budget: points=410 iterations=1300 (per analysis, flow/ngspice.tcl: 4x the most seen, 101 points and 316 iterations)
* Method (rotated-axis, done with DC sweeps on the intact cell, no loop break in the cell):
*  The line QB - Q = c is swept (Vc). Mode A forces Q = QB - c (B source through Rq = 1 mohm,
*  Rqb open) so QB is the output of the Q->QB half-cell: the point of curve A on that line.
*  Mode B forces QB = Q + c, giving the point of curve B. Along that 45-deg line the distance
*  between the curves is |dS|/sqrt(2), S = Q + QB, and the largest axis-parallel square whose
*  diagonal corners touch the two curves has side |S_A - S_B|/2. Each lobe's SNM is the maximum of
*  that over its half (c > 0: lobe holding Q=0; c < 0: lobe holding Q=1); SNM = smaller lobe
*  (negative = that lobe is gone, the cell is monostable).
*  Top-level nodes x1.q / x1.qb are the cell's internal nodes Q / QB (ngspice flattening names).
* Params: short=1 -> 2*VDD/100 grid, short=0 -> 2*VDD/600 grid.
* Output: RESULT read_snm_mv hold_snm_mv (+ lobe values); butterfly.txt in the run folder with
*  columns c, QA, QBA, c, QB_B... as wrdata writes them (curve A then curve B, read then hold).
.include setup.inc
VDD vdd 0 {vdd}
VSS vss 0 0
VWL wl 0 {vdd}
VBL bl 0 {vdd}
VBLB blb 0 {vdd}
X1 bl blb wl vdd vss bitcell
Vc c 0 0
Bq fq 0 V=v(x1.qb)-v(c)
Bqb fqb 0 V=v(x1.q)+v(c)
Rq fq x1.q 1e-3
Rqb fqb x1.qb 1e12
.control
set wr_singlescale
set wr_vecnames
if short = 1
  let npt = 100
else
  let npt = 600
end
let st = 2*vdd0/npt
let lo = -vdd0
let hi = vdd0 + st/2
let h = npt/2
* ---- read: WL = VDD
alter vwl dc = $&vdd0
alter rq 1e-3
alter rqb 1e12
dc vc $&lo $&hi $&st
rusage totiter traniter tranpoints
let qa_r = v(x1.q)
let qba_r = v(x1.qb)
let sa = v(x1.q)+v(x1.qb)
alter rq 1e12
alter rqb 1e-3
dc vc $&lo $&hi $&st
rusage totiter traniter tranpoints
let qb_r = v(x1.q)
let qbb_r = v(x1.qb)
let d = (dc1.sa - (v(x1.q)+v(x1.qb)))/2
let d1 = d[h,npt]
let d0 = -d[0,h]
let rl0 = vecmax(d1)
let rl1 = vecmax(d0)
* ---- hold: WL = 0
alter vwl dc = 0
alter rq 1e-3
alter rqb 1e12
dc vc $&lo $&hi $&st
rusage totiter traniter tranpoints
let qa_h = v(x1.q)
let qba_h = v(x1.qb)
let sa = v(x1.q)+v(x1.qb)
alter rq 1e12
alter rqb 1e-3
dc vc $&lo $&hi $&st
rusage totiter traniter tranpoints
let qb_h = v(x1.q)
let qbb_h = v(x1.qb)
let d = (dc3.sa - (v(x1.q)+v(x1.qb)))/2
let d1 = d[h,npt]
let d0 = -d[0,h]
let hl0 = vecmax(d1)
let hl1 = vecmax(d0)
wrdata butterfly.txt dc1.qa_r dc1.qba_r dc2.qb_r dc2.qbb_r dc3.qa_h dc3.qba_h qb_h qbb_h
let rs = 1000*min(dc2.rl0, dc2.rl1)
let hs = 1000*min(hl0, hl1)
let rl0m = 1000*dc2.rl0
let rl1m = 1000*dc2.rl1
let hl0m = 1000*hl0
let hl1m = 1000*hl1
echo "RESULT read_snm_mv $&rs"
echo "RESULT hold_snm_mv $&hs"
echo "RESULT read_lobe_q0_mv $&rl0m"
echo "RESULT read_lobe_q1_mv $&rl1m"
echo "RESULT hold_lobe_q0_mv $&hl0m"
echo "RESULT hold_lobe_q1_mv $&hl1m"
.endc
.end
