* bitcell_snm_mc -- read SNM (WL = BL = BLB = VDD) over fixed-seed local-mismatch samples.
* budget: points=410 iterations=1300 (per analysis, flow/ngspice.tcl: 4x the most seen, 101 points and 307 iterations)
* Run with -mismatch 1 (mos_<corner>_mismatch). Method as bitcell_butterfly.cir (rotated-axis,
*  two DC sweeps of the same instance per sample; SNM = smaller lobe, may be negative).
* Seeding: setseed {seed}, one reset, then {dc; dc; store; reset} per sample (reproducible).
* Params: short=1 -> 10 samples, 2*VDD/100 grid; short=0 -> 40 samples, 2*VDD/200 grid;
*   nmc > 0 overrides the sample count. seed (default 1).
* Output: RESULT snm_mean_mv snm_sigma_mv (sample std, n-1) snm_m3s_mv (mean - 3 sigma) snm_min_mv
*  nsamp seed; per-sample lines "SAMPLE i snm_mv" in the log.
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
if short = 1
  let nmcs = 10
  let npt = 100
else
  let nmcs = 40
  let npt = 200
end
if nmc > 0
  let nmcs = nmc
end
let sd = seed
setseed $&sd
reset
stop after $obra_points
let h = npt/2
let st = 2*vdd0/npt
let clo = -vdd0
let chi = vdd0 + st/2
let sum = 0
let sum2 = 0
let smin = 1e3
let i = 0
while i < nmcs
  alter rq 1e-3
  alter rqb 1e12
  dc vc $&clo $&chi $&st
  rusage totiter traniter tranpoints
  let sa = v(x1.q)+v(x1.qb)
  set pa = "$curplot"
  alter rq 1e12
  alter rqb 1e-3
  dc vc $&clo $&chi $&st
  rusage totiter traniter tranpoints
  let d = ({$pa}.sa - (v(x1.q)+v(x1.qb)))/2
  let d1 = d[h,npt]
  let d0 = -d[0,h]
  let s = 1000*min(vecmax(d1), vecmax(d0))
  set sv = "$&s"
  setplot const
  destroy all
  let s = $sv
  echo "SAMPLE $&i $&s"
  let sum = sum + s
  let sum2 = sum2 + s*s
  if s < smin
    let smin = s
  end
  let i = i + 1
  reset
  stop after $obra_points
end
let mean = sum/nmcs
let sig = sqrt((sum2 - nmcs*mean*mean)/(nmcs - 1))
let m3s = mean - 3*sig
echo "RESULT snm_mean_mv $&mean"
echo "RESULT snm_sigma_mv $&sig"
echo "RESULT snm_m3s_mv $&m3s"
echo "RESULT snm_min_mv $&smin"
echo "RESULT nsamp $&nmcs"
echo "RESULT seed $&sd"
.endc
.end
