* nsrsa_power -- average supply power per SA during reset (RST high, RSTB low),
* budget: points=4100 iterations=8800 (per analysis, flow/ngspice.tcl: 4x the most seen, 1008 points and 2179 iterations)
* taken as the mean VDD current from 5 to 10 ns of a held reset, times VDD.
* Parameters (setup.inc): nmc = 0 nominal, else number of Monte Carlo samples
* (use with the _mismatch corner sections); seed = setseed value. Every sample
* runs the nominal transient (tran 10p 10n) and measure.
* Figures: p_reset_uw (nominal: the one run; MC: the mean over the samples);
* MC only: p_mean_uw (mean), p_sigma_uw (sample standard deviation, N-1),
* p_m3s_uw (mean + 3 sigma), p_max_uw, p_min_uw, nsamp, seed;
* per sample "SAMPLE i p_uw".
.include setup.inc
VDD vdd 0 {vdd}
VSS vss 0 0
VRST rst 0 {vdd}
VRSTB rstb 0 0
Vbl bl 0 {vdd}
X1 bl rst rstb qb vdd vss nsrsa
.control
let ns = nmc
if ns < 1
  let ns = 1
end
let pws = vector(ns + 1)
setseed $&seed
if nmc > 0
  reset
  stop after $obra_points
end
let s = 0
while s < ns
  tran 10p 10n
  rusage totiter traniter tranpoints
  meas tran iavg avg i(VDD) from=5n to=10n
  let p = -1e6*iavg*vdd0
  if nmc < 1
    echo "RESULT p_reset_uw $&p"
  end
  set pv = "$&p"
  setplot const
  destroy all
  let pws[s] = $pv
  if nmc > 0
    echo "SAMPLE $&s $pv"
    reset
    stop after $obra_points
  end
  let s = s + 1
end
if nmc > 0
  let sum = 0
  let pmin = 1e99
  let pmax = -1e99
  let s = 0
  while s < ns
    let pu = pws[s]
    let sum = sum + pu
    if pu < pmin
      let pmin = pu
    end
    if pu > pmax
      let pmax = pu
    end
    let s = s + 1
  end
  let mean = sum/ns
  let ss2 = 0
  let s = 0
  while s < ns
    let d = pws[s] - mean
    let ss2 = ss2 + d*d
    let s = s + 1
  end
  let den = ns - 1
  if den < 1
    let den = 1
  end
  let sig = sqrt(ss2/den)
  let m3s = mean + 3*sig
  echo "RESULT p_reset_uw $&mean"
  echo "RESULT p_mean_uw $&mean"
  echo "RESULT p_sigma_uw $&sig"
  echo "RESULT p_m3s_uw $&m3s"
  echo "RESULT p_max_uw $&pmax"
  echo "RESULT p_min_uw $&pmin"
  echo "RESULT nsamp $&ns"
  echo "RESULT seed $&seed"
end
.endc
.end
