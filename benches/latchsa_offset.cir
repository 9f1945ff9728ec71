* latchsa_offset -- input-referred offset of the latch SA (cells/latchsa), alone, by bisection.
* budget: points=3300 iterations=7900 (per analysis, flow/ngspice.tcl: 4x the most seen, 820 points and 1959 iterations)
* BL and BLB start at VDD (precharged); from 0.3 to 0.6 ns one of them falls, as in a read:
*   dvin = BL - BLB > 0: BLB falls by dvin (a read of 1, Q must go high),
*   dvin < 0: BL falls by |dvin| (a read of 0, Q stays low).
* The lines are ideal sources (the isolation devices' kickback goes into them); SAE rises at 1.0 ns
* with a tr_sae edge (50 ps, the edge of the strobe cell sastrobe at ss), Q is read at 1.6 ns.
* The offset is the dvin where the decision changes: 12 halvings of -150..+150 mV (0.07 mV);
* a sample whose ends decide the same way counts as undefined (n_undef).
* Q load: the Q pin of one latch only (the offset is set before Q moves).
* Parameters: nmc (0 nominal, else Monte Carlo samples with the _mismatch sections: setseed {seed},
*   one reset before the loop and one after each sample: bit-reproducible), seed, tr_sae.
* Figures: off_nom_mv (nominal: the systematic offset), over MC: off_mean_mv, off_sigma_mv,
*   off_3s_mv = |mean| + 3 sigma, off_min_mv, off_max_mv, n_undef, nsamp, seed.
*   Per sample: "SAMPLE i off_mv".
.include setup.inc
.param tr_sae=50p
VDD vdd 0 {vdd}
VSS vss 0 0
VBL bl 0 PWL(0 {vdd} 1n {vdd})
VBLB blb 0 PWL(0 {vdd} 1n {vdd})
VSAE sae 0 PWL(0 0 1n 0 {1n+tr_sae} {vdd})
CQ q 0 2f
XLS bl blb sae q vdd vss latchsa
.control
let vh = vdd0/2
let v0 = vdd0
let ns = nmc
if ns < 1
  let ns = 1
end
let offs = vector(ns)
let sd = seed
setseed $&sd
if nmc > 0
  reset
  stop after $obra_points
end
let nundef = 0
let s = 0
while s < ns
  let lo = -0.15
  let hi = 0.15
  let qlo = -1
  let qhi = -1
  let k = 0
* the two ends first (k = -2, -1), then 12 halvings
  let kk = -2
  while kk < 12
    if kk = -2
      let d = lo
    else
      if kk = -1
        let d = hi
      else
        let d = (lo + hi)/2
      end
    end
    let dbl = 0
    let dblb = 0
    if d < 0
      let dbl = -d
    else
      let dblb = d
    end
    let vbl1 = v0 - dbl
    let vblb1 = v0 - dblb
    alter @vbl[pwl] = [ 0 $&v0 0.3e-9 $&v0 0.6e-9 $&vbl1 2e-9 $&vbl1 ]
    alter @vblb[pwl] = [ 0 $&v0 0.3e-9 $&v0 0.6e-9 $&vblb1 2e-9 $&vblb1 ]
    tran 2p 1.6n
    rusage totiter traniter tranpoints
    meas tran qe find v(q) at=1.58n
    set qev = "$&qe"
    setplot const
    destroy all
    let qv = $qev
    let one = 0
    if qv > vh
      let one = 1
    end
    if kk = -2
      let qlo = one
    end
    if kk = -1
      let qhi = one
    end
    if kk > -1
      if one > 0
        let hi = d
      else
        let lo = d
      end
    end
    let kk = kk + 1
    if kk = 0
      if qlo = qhi
*       both ends decide alike: no flip point within +-150 mV
        let kk = 99
      end
    end
  end
  let off = 1000*(lo + hi)/2
  if qlo = qhi
    let nundef = nundef + 1
    let off = 1000*0.15
  end
  let offs[s] = off
  if nmc = 0
    echo "RESULT off_nom_mv $&off"
  end
  echo "SAMPLE $&s off_mv $&off"
  let s = s + 1
  if nmc > 0
    reset
    stop after $obra_points
  end
end
if nmc > 1
  let m = mean(offs)
  let sq = 0
  let i = 0
  let mn = offs[0]
  let mx = offs[0]
  while i < nmc
    let sq = sq + (offs[i] - m)^2
    if offs[i] < mn
      let mn = offs[i]
    end
    if offs[i] > mx
      let mx = offs[i]
    end
    let i = i + 1
  end
  let sg = sqrt(sq/(nmc - 1))
  let p3 = abs(m) + 3*sg
  echo "RESULT off_mean_mv $&m"
  echo "RESULT off_sigma_mv $&sg"
  echo "RESULT off_3s_mv $&p3"
  echo "RESULT off_min_mv $&mn"
  echo "RESULT off_max_mv $&mx"
  echo "RESULT n_undef $&nundef"
  echo "RESULT nsamp $&nmc"
  echo "RESULT seed $&sd"
end
.endc
.end
