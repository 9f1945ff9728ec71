* xcheck_fig_pol -- second measurement of the reset switches' polarity (issue 20): the BL-referred
* xcheck cells: nsrsa
* xcheck budget: points=2700
* threshold of the extracted NSR-SA with its offset step disabled, written apart from
* benches/nsrsa_polarity.cir and flow/no_step.tcl (nothing of their code): here the step is disabled by
* holding the delay chain's two nodes with ideal sources on the extracted netlist's internal nets,
* D1 (the first delay stage) at 0 V and D (CK's bottom plate) at VDD, the levels they settle to after the
* reset; so D never moves (no step through CK) and neither does D1 (no coupling from its stub onto A),
* and the output stage gated by D1 is enabled throughout. What is left is the reset switches' charge
* injection and kick-back.
* Stimulus: BL driven by an ideal source (no series resistance); reset released at tr = 2 ns (RST falls,
* RSTB rises, 50 ps edges); from tb = 3 ns BL ramps down by dv over 200 ps (dv < 0: BL rises); a flip is
* QB above VDD/2 before tb + 10 ns (the project's figure is defined on a 10 ns window).
* dv is bisected over -dvmax..+dvmax (nhalf halvings); the figure is the middle of the last interval.
* Figures: thr_inj_mv (signed: > 0 = a discharge is needed, the polarity the paper sets), flip_hi (the
*   largest discharge flips: 1), flip_lo (the largest rise does not: 1).
* Parameters (-param): nhalf, dvmax (V).
VDD vdd 0 {vdd}
VSS vss 0 0
VRST rst 0 PWL(0 {vdd} 2n {vdd} 2.05n 0)
VRSTB rstb 0 PWL(0 0 2n 0 2.05n {vdd})
VBL bl 0 PWL(0 {vdd} 3n {vdd} 3.2n {vdd})
VD1 xsa.d1 0 0
VDH xsa.d 0 {vdd}
XSA bl rst rstb qb vdd vss nsrsa
.control
let vsup = vdd
let vh = vdd/2
let lo = -dvmax
let hi = dvmax
let fhi = 0
let flo = 0
let k = -2
while k < nhalf
  if k = -2
    let dv = dvmax
  else
    if k = -1
      let dv = -dvmax
    else
      let dv = (lo + hi)/2
    end
  end
  let vb = vsup - dv
  alter @vbl[pwl] = [ 0 $&vsup 3e-9 $&vsup 3.2e-9 $&vb ]
  tran 20p 13e-9
  meas tran mq max v(qb) from=3e-9 to=13e-9
  set smq = "$&mq"
  setplot const
  destroy all
  let f = 0
  if $smq > vh
    let f = 1
  end
  if k = -2
    let fhi = f
  end
  if k = -1
    let flo = 1 - f
  end
  if k >= 0
    if f = 1
      let hi = dv
    else
      let lo = dv
    end
  end
  let k = k + 1
end
let thr = 1000*(lo + hi)/2
echo "XC thr_inj_mv $&thr"
echo "XC flip_hi $&fhi"
echo "XC flip_lo $&flo"
.endc
.end
