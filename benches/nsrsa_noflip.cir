* nsrsa_noflip -- 0 mV BL discharge for 20 ns after reset, with BL noise: QB must not flip.
* Noise: trnoise in series with the precharge level, sized from nsrsa_noise (.noise
* at the reset operating point): in_rms_uv = BL-referred rms of the noise frozen on
* C1 at reset release. Target rms on BL = nmarg * in_rms (nmarg = 6: a 6-sigma event
* held for the whole 20 ns). trnoise(NA NT) is white with rms NA sampled every NT,
* one-sided PSD 2*NA^2*NT; through the 1 kohm / 60 fF bitline (RC = 60 ps, noise
* bandwidth 1/(4RC)) its rms is NA*sqrt(NT/(2RC)), so
*   NA = nmarg * in_rms * sqrt(2*RC/NT),  NT = 10 ps.
* Over nmc mismatch samples (nmc = 0: nominal) it reports the worst QB and the worst
* peak VGS(M7) = V(X) - V(Y) between reset release and 3 ns (the paper's margin:
* after reset M7 must stay off; a swapped reset-switch polarity drives it on).
* Figures: flips (count of samples whose QB passed VDD/2), qb_max_mv, vgs7_max_mv, na_mv.
.include setup.inc
.param nt=10p
.param na={nmarg*in_rms_uv*1e-6*sqrt(2*1k*60f/nt)}
.csparam na_v={nmarg*in_rms_uv*1e-6*sqrt(2*1k*60f/10p)}
VDD vdd 0 {vdd}
VSS vss 0 0
VRST rst 0 PWL(0 {vdd} 2n {vdd} 2.05n 0)
VRSTB rstb 0 PWL(0 0 2n 0 2.05n {vdd})
Vbl bls 0 dc {vdd} trnoise({na} {nt} 0 0)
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
let flips = 0
let qbw = -1
let vgsw = -10
let s = 0
while s < ns
  tran 5p 22.05n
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
