* nsrsa_threshold -- BL discharge that flips QB, by bisection (resolution 0.3 mV).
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
end
let s = 0
while s < ns
  let lo = 0
  let hi = 0.3
  let vb = vdd0 - hi
  alter @vbl[pwl] = [ 0 $&vtop 3n $&vtop 3.1n $&vb ]
  tran 5p 13n
  meas tran qmax max v(qb) from=3n to=13n
  set qmv = "$&qmax"
  setplot const
  destroy all
  let qm = $qmv
  let thr = 1000
  if qm > vdd0/2
    let k = 0
    while k < 10
      let dvm = (lo + hi)/2
      let vb = vdd0 - dvm
      alter @vbl[pwl] = [ 0 $&vtop 3n $&vtop 3.1n $&vb ]
      tran 5p 13n
      meas tran qmax max v(qb) from=3n to=13n
      set qmv = "$&qmax"
      setplot const
      destroy all
      let qm = $qmv
      if qm > vdd0/2
        let hi = dvm
      else
        let lo = dvm
      end
      let k = k + 1
    end
    let thr = 1000*(lo + hi)/2
  end
  let thrs[s] = thr
  echo "SAMPLE $&s $&thr"
  if nmc > 0
    reset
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
