* nsrsa_threshold -- BL discharge that flips QB, by bisection (resolution 0.19 mV).
* budget: points=2700 iterations=7800 (per analysis, flow/ngspice.tcl: 4x the most seen, 669 points and 1934 iterations)
* Stimulus: BL held at VDD by an ideal precharge source (1 kohm) through reset;
* RST falls / RSTB rises at 2 ns; at 3 ns (1 ns after RSTB rises) BL steps down by
* dv in 100 ps and stays there; QB must pass VDD/2 before 13 ns to count as a flip.
* CBL = 128-cell bitline: 128 x 0.35 fF (access-device drain + contact) + 128 x 0.45 um
*       x 0.2 fF/um wire ~ 56 fF; rounded up to 60 fF.
* Parameters (setup.inc): nmc = 0 nominal, else number of Monte Carlo samples
* (use with the _mismatch corner sections); seed = setseed value.
* Figures: thr_mv (1000 = no flip within 300 mV, i.e. undefined) = mean over samples,
* thr_sigma_mv, thr_min_mv, thr_max_mv, n_undef; per sample "SAMPLE i thr_mv";
* nominal only: reset X/Y voltages and VGS(M7) at 2.1 ns (just after release)
* and at 2.95 ns (after the offset step, before the discharge).
.include setup.inc
VDD vdd 0 {vdd}
VSS vss 0 0
VRST rst 0 PWL(0 {vdd} 2n {vdd} 2.05n 0)
VRSTB rstb 0 PWL(0 0 2n 0 2.05n {vdd})
Vbl bls 0 PWL(0 {vdd} 3n {vdd} 3.1n {vdd})
Rbl bls bl 1k
CBL bl 0 60f
X1 bl rst rstb qb vdd vss nsrsa
.control
let vtop = vdd0
let ns = nmc
if ns < 1
  let ns = 1
end
let thrs = vector(ns + 1)
setseed $&seed
if nmc > 0
  reset
  stop after $obra_points
end
let s = 0
* per sample: a full bisection 0..300 mV (10 halvings, 0.29 mV) finds the threshold
* roughly, unless a centre is known; then a fine bisection over +-w around the centre
* (7 halvings, 2w/128 = 0.19 mV) gives the figure. The first sample's result is the
* centre for the others (mismatch sigma is ~1 mV, w = 12 mV), so a later sample costs
* 7 transients instead of 11. If the fine search never saw a flip (or never saw a
* non-flip) its window missed the threshold: that sample falls back to the full search.
let w = 0.012
let cen = -1
while s < ns
  let thr = 1000
  let rough = 1000
  let stage = 0
  if cen > 0
    let stage = 1
  end
  let pass = 0
  while pass < 3
    let pass = pass + 1
    if stage = 0
*     full search: first, does 300 mV flip at all?
      let lo = 0
      let hi = 0.3
      let vb = vdd0 - hi
      alter @vbl[pwl] = [ 0 $&vtop 3n $&vtop 3.1n $&vb ]
      tran 20p 13n
      rusage totiter traniter tranpoints
      meas tran qmax max v(qb) from=3n to=13n
      set qmv = "$&qmax"
      setplot const
      destroy all
      let qm = $qmv
      if qm < vdd0/2
        let thr = 1000
        let pass = 3
      else
        let nit = 10
      end
    else
      let lo = cen - w
      let hi = cen + w
      if lo < 0
        let lo = 0
      end
      let nit = 7
    end
    if pass < 3
      let sawf = 0
      let sawn = 0
      let k = 0
      while k < nit
        let dvm = (lo + hi)/2
        let vb = vdd0 - dvm
        alter @vbl[pwl] = [ 0 $&vtop 3n $&vtop 3.1n $&vb ]
        tran 20p 13n
        rusage totiter traniter tranpoints
        meas tran qmax max v(qb) from=3n to=13n
        set qmv = "$&qmax"
        setplot const
        destroy all
        let qm = $qmv
        if qm > vdd0/2
          let hi = dvm
          let sawf = 1
        else
          let lo = dvm
          let sawn = 1
        end
        let k = k + 1
      end
      if stage = 0
*       rough threshold found: refine it
        let cen = (lo + hi)/2
        let rough = 1000*cen
        let stage = 1
      else
        let ok = sawf*sawn
        if ok > 0
          let thr = 1000*(lo + hi)/2
          let pass = 3
        else
          let stage = 0
        end
      end
    end
  end
* a fine window that missed even around a full-search result: keep the full result
  if thr > 999
    let thr = rough
  end
  let thrs[s] = thr
  echo "SAMPLE $&s $&thr"
  if nmc > 0
    reset
    stop after $obra_points
  end
  let s = s + 1
end
let nund = 0
let sum = 0
let sum2 = 0
let tmin = 1e9
let tmax = -1e9
let s = 0
while s < ns
  let t = thrs[s]
  if t > 999
    let nund = nund + 1
  end
  let sum = sum + t
  let sum2 = sum2 + t*t
  if t < tmin
    let tmin = t
  end
  if t > tmax
    let tmax = t
  end
  let s = s + 1
end
let mean = sum/ns
let var = sum2/ns - mean*mean
if var < 0
  let var = 0
end
let den = ns - 1
if den < 1
  let den = 1
end
let sig = sqrt(var*ns/den)
echo "RESULT thr_mv $&mean"
echo "RESULT thr_sigma_mv $&sig"
echo "RESULT thr_min_mv $&tmin"
echo "RESULT thr_max_mv $&tmax"
echo "RESULT n_undef $&nund"
echo "RESULT nsamp $&ns"
echo "RESULT seed $&seed"
if nmc < 1
  let vb = vdd0
  alter @vbl[pwl] = [ 0 $&vtop 3n $&vtop 3.1n $&vb ]
  tran 5p 3n
  rusage totiter traniter tranpoints
  meas tran vx_rst find v(x1.x) at=1.9n
  meas tran vy_rst find v(x1.y) at=1.9n
  meas tran vx_win find v(x1.x) at=2.1n
  meas tran vy_win find v(x1.y) at=2.1n
  meas tran vx_set find v(x1.x) at=2.95n
  meas tran vy_set find v(x1.y) at=2.95n
  let vgs7_win = vx_win - vy_win
  let vgs7_set = vx_set - vy_set
  echo "RESULT vx_rst $&vx_rst"
  echo "RESULT vy_rst $&vy_rst"
  echo "RESULT vgs7_win $&vgs7_win"
  echo "RESULT vgs7_set $&vgs7_set"
end
.endc
.end
