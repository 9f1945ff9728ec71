* nsrsa_noflip -- 0 mV BL discharge for 20 ns after reset, with BL noise: QB must not flip.
* budget: points=45000 iterations=91000 (per analysis, flow/ngspice.tcl: 4x the most seen, 11094 points and 22547 iterations)
* Noise: white noise in series with the precharge level, sized from nsrsa_noise (.noise
* at the reset operating point): in_rms_uv = BL-referred rms of the noise frozen on
* C1 at reset release. Target rms on BL = nmarg * in_rms (nmarg = 6: a 6-sigma event
* held for the whole 20 ns). trnoise(NA NT) is white with rms NA sampled every NT,
* one-sided PSD 2*NA^2*NT; through the 1 kohm / 60 fF bitline (RC = 60 ps, noise
* bandwidth 1/(4RC)) its rms is NA*sqrt(NT/(2RC)), so
*   NA = nmarg * in_rms * sqrt(2*RC/NT),  NT = 10 ps.
* The noise is trnoise's process written out: a Gaussian sample of rms NA every NT,
* linearly interpolated, as a PWL built in .control from sgauss. ngspice-45 draws
* trnoise from its Wallace pool, which is seeded from the process id at start-up and
* not by setseed, so a trnoise run could not be repeated; sgauss follows setseed, so
* this one is reproducible for a given seed (and each MC sample gets its own noise).
* Over nmc mismatch samples (nmc = 0: nominal) it reports the worst QB and the worst
* peak VGS(M7) = V(X) - V(Y) between reset release and 3 ns (the paper's margin:
* after reset M7 must stay off; a swapped reset-switch polarity drives it on).
* Figures: flips (count of samples whose QB passed VDD/2), qb_max_mv, vgs7_max_mv, na_mv.
.include setup.inc
.param nt=10p
.csparam na_v={nmarg*in_rms_uv*1e-6*sqrt(2*1k*60f/10p)}
VDD vdd 0 {vdd}
VSS vss 0 0
VRST rst 0 PWL(0 {vdd} 2n {vdd} 2.05n 0)
VRSTB rstb 0 PWL(0 0 2n 0 2.05n {vdd})
Vbl bls 0 PWL(0 {vdd} 1n {vdd})
Rbl bls bl 1k
CBL bl 0 60f
X1 bl rst rstb qb vdd vss nsrsa
.control
let ns = nmc
if ns < 1
  let ns = 1
end
setseed $&seed
reset
stop after $obra_points
let flips = 0
let qbw = -1
let vgsw = -10
let s = 0
let np = 2206
let pv = vector(2*np)
while s < ns
  let g = sgauss(vector(np))
  let k = 0
  while k < np
    let pv[2*k] = k*10p
    let pv[2*k+1] = vdd0 + na_v*g[k]
    let k = k + 1
  end
  let pv[1] = vdd0
  alter @vbl[pwl] = pv
  tran 5p 22.05n
  rusage totiter traniter tranpoints
  meas tran qmax max v(qb) from=2.5n to=22.05n
  let vd = v(x1.x) - v(x1.y)
  meas tran vgmax max vd from=2.06n to=3n
  set qmv = "$&qmax"
  set vgv = "$&vgmax"
  setplot const
  destroy all
  let qm = $qmv
  let vg = $vgv
  if qm > vdd0/2
    let flips = flips + 1
  end
  if qm > qbw
    let qbw = qm
  end
  if vg > vgsw
    let vgsw = vg
  end
  echo "SAMPLE $&s $&qm $&vg"
  reset
  stop after $obra_points
  let s = s + 1
end
let qbw = 1000*qbw
let vgsw = 1000*vgsw
let nam = 1000*na_v
echo "RESULT flips $&flips"
echo "RESULT qb_max_mv $&qbw"
echo "RESULT vgs7_max_mv $&vgsw"
echo "RESULT na_mv $&nam"
echo "RESULT nsamp $&ns"
echo "RESULT seed $&seed"
.endc
.end
