* column8t_threshold -- the NSR-SA threshold on the 8T read bitline (RBL): benches/column_threshold.cir
* budget: points=9300 iterations=24000 (per analysis, flow/ngspice.tcl: 4x the most seen, 2307 points and 5893 iterations)
* with the same `nsrsa` subckt on RBL, read as the 8T column reads (issue 14, item 3).
* RBL FLOATS behind the real RBL precharge (cells/rblpre, on the column's PCB); its load is the extracted one:
*   CRBL = (p_ncell - 2) x c_rbl (bitcell8t_rblcap on the extracted 8T cell) + the 2 real 8T cells
*   + the real periphery on RBL (rblpre, NSR-SA: their own netlists, pre or post). Of that load, the parts
*   the extraction couples to BL and BLB (crb_bl, crb_blb) sit between RBL and BL / BLB.
* The write path is the 6T one: wdrv and precharge on BL/BLB, each loaded by cblw = (p_ncell - 2) x c_bl.
* One column protocol for every corner (flow/common.tcl obra::protocol, written into setup.inc), as the
*   6T column: precharge start = reset asserted | reset held p_rst | RSTB up | RWL up p_rw later |
*   precharge off p_pw before RWL | QB must pass VDD/2 within p_acc of RWL 50 % (the WL-to-QB limit).
* Sequence in one transient (D = 1):
*   write (WE 1.1-3.1 ns, WL of XR 1.3-2.9 ns): cell XR, storing 0 on the BL side (QB = 1: its read
*   stack conducts, its node RN at 0 V), is written full swing to 1 (BLB to 0 V) | cycle A: read of XR
*   (RWL; stores 1: RBL must stay, but RN, left at 0 V by the write, shares charge with RBL) plus a
*   discharge pulse dvA at RWL | cycle B: read of cell X0 (stores 0 on the BL side: RBL discharges
*   for p_wl, QB flips) | cycle C: read of XR plus a pulse dvC at RWL.
*   A = read after a full-swing write of the opposite data, C = read after a read of the opposite data.
* A pulse is a current from RBL at the rate a real 8T cell discharges it: the extracted read port's current
* icell (bitcell8t_rblcap), ramped in 50 ps, held as long as the charge needs (a charge icell delivers in
* less than 100 ps: a 100 ps pulse of smaller amplitude), as benches/column_threshold.cir; the figure is the
* RBL discharge measured across it (RBL 10 ps before the pulse minus RBL 50 ps after it ends) at the
* smallest pulse that flips QB inside the access window. Both pulses are bisected in the same transients.
* Parameters: cbl (F, the lumped RBL load), icell (A, the read port's current), cblx (its scale), cblw (F, BL/BLB load), crb_bl, crb_blb
*   (F, RBL-BL / RBL-BLB coupling inside cbl), cnbl, nbfr (a neighbour node coupled to RBL and its
*   fall, as in the 6T bench; 0: there is no neighbouring bitline beside RBL that moves during a read,
*   the neighbour's BLB between them is static), nleak (unselected 8T cells leaking into RBL, worst data:
*   QB = 1, RN at 0 V, RWL = 0), in_rms_uv, off_sig, nrms_sig, tstep, nfine, lo0, cycles, nmc, seed, p_*:
*   as benches/column_threshold.cir.
* Nominal: full search 0..400 mV, 11 halvings (0.2 mV). MC: the first sample full, the others a fine
*   search of +-12 mV around the first sample's figure (nfine halvings), full if it missed.
* Figures: as column_threshold (thr_w_mv after write, thr_r_mv after a read of 0, thr_max_mv, thr_lo_mv,
*   *_sigma_mv, n_undef, step_margin_ps, noflip_margin_mv, flips, nsamp, seed, cbl_ff; nominal:
*   t_wl_qb_ps = RWL of X0 (50 %) to QB (VDD/2), read0_ok, err_ax_mv), plus write_ok (XR holds the
*   written 1 at the start of cycle A: Q > VDD/2 and QB < VDD/2) and rn_a_mv (XR's node RN just
*   before cycle A's RWL: what the write left there).
.include setup.inc
.param tcA=3.5n
.param trA={tcA+p_rst}
.param twA={trA+p_rw}
.param tcB={twA+p_wl+0.3n}
.param trB={tcB+p_rst}
.param twB={trB+p_rw}
.param tcC={twB+p_wl+0.3n}
.param trC={tcC+p_rst}
.param twC={trC+p_rw}
* the word line is held 0.2 ns past p_wl and falls in 50 ps after the access window has closed (p_acc from
* WL 50 %): at the threshold QB is near-metastable at the window's end, and a word-line edge there stalled
* ngspice (timestep too small); without that edge's last 25 ps of coupling the read is, if anything,
* harder. The transient ends 0.15 ns after the window, before the last word line falls.
.param tend={twC+p_acc+0.15n}
VDD vdd 0 {vdd}
VSS vss 0 0
VRST rst 0 PWL(0 {vdd} {trA} {vdd} {trA+50p} 0 {tcB} 0 {tcB+50p} {vdd} {trB} {vdd} {trB+50p} 0
+ {tcC} 0 {tcC+50p} {vdd} {trC} {vdd} {trC+50p} 0)
VRSTB rstb 0 PWL(0 0 {trA} 0 {trA+50p} {vdd} {tcB} {vdd} {tcB+50p} 0 {trB} 0 {trB+50p} {vdd}
+ {tcC} {vdd} {tcC+50p} 0 {trC} 0 {trC+50p} {vdd})
VPCB pcb 0 PWL(0 0 1n 0 1.05n {vdd} {tcA} {vdd} {tcA+50p} 0 {twA-p_pw-50p} 0 {twA-p_pw} {vdd}
+ {tcB} {vdd} {tcB+50p} 0 {twB-p_pw-50p} 0 {twB-p_pw} {vdd}
+ {tcC} {vdd} {tcC+50p} 0 {twC-p_pw-50p} 0 {twC-p_pw} {vdd})
VWE we 0 PWL(0 0 1.1n 0 1.15n {vdd} 3.1n {vdd} 3.15n 0)
VD d 0 {vdd}
* the write: WL of XR only
VWLR wlr 0 PWL(0 0 1.3n 0 1.35n {vdd} 2.9n {vdd} 2.95n 0)
VWL0 wl0 0 0
* the reads: RWL of XR (cycles A, C), of X0 (cycle B)
VRWLR rwlr 0 PWL(0 0 {twA} 0 {twA+50p} {vdd} {twA+p_wl+0.2n} {vdd} {twA+p_wl+0.25n} 0
+ {twC} 0 {twC+50p} {vdd} {twC+p_wl+0.2n} {vdd} {twC+p_wl+0.25n} 0)
VRWL0 rwl0 0 PWL(0 0 {twB} 0 {twB+50p} {vdd} {twB+p_wl+0.2n} {vdd} {twB+p_wl+0.25n} 0)
Ird rbl 0 PWL(0 0 1n 0)
* the lumped RBL load: to ground, to BL and BLB (extracted coupling), and a part cnbl to a neighbour
* node nb (static unless nbfr > 0: nb then falls by nbfr x VDD over p_wl from RWL, cycles A and C)
CRBL rbl 0 {cbl*cblx - cnbl - crb_bl - crb_blb}
CRB1 rbl bl {crb_bl}
CRB2 rbl blb {crb_blb}
CNB rbl nb {max(cnbl, 1e-18)}
* (nbfr = 0: a plain source, no breakpoints: a breakpoint while QB is near-metastable at the window's end
* stalled ngspice, timestep too small)
.if (nbfr > 0)
VNB nb 0 PWL(0 {vdd} {twA} {vdd} {twA+p_wl} {vdd*(1-nbfr)} {twA+p_wl+0.2n} {vdd*(1-nbfr)} {twA+p_wl+0.25n} {vdd}
+ {twC} {vdd} {twC+p_wl} {vdd*(1-nbfr)} {twC+p_wl+0.2n} {vdd*(1-nbfr)} {twC+p_wl+0.25n} {vdd})
.else
VNB nb 0 {vdd}
.endif
CBL bl 0 {cblw - crb_bl}
CBLB blb 0 {cblw - crb_blb}
* leakage of nleak unselected 8T cells storing 0 on the BL side: their read stacks have MR2 on (QB = 1),
* RN at 0 V (the worst case: the stack's own RN rise left out), MR1 off (RWL = 0) with RBL across it;
* nleak = 0: the node sits at VDD and nothing leaks
XLK rbl 0 lks vss sg13_lv_nmos w=0.40u l=0.13u ng=1 m={max(nleak, 1)}
VLK lks 0 {nleak > 0 ? 0 : vdd}
* band-limited RBL noise (rms nrms_sig x in_rms_uv on RBL, a Gaussian sample every 50 ps from release to
* the end of the window, linearly interpolated, written in .control from sgauss: fixed by setseed) through 5 fF
VN vn 0 PWL(0 0 1n 0)
CN vn rbl {nrms_sig*in_rms_uv > 0 ? 5f : 1e-18}
XR  bl blb wlr rbl rwlr vdd vss bitcell8t
X0  bl blb wl0 rbl rwl0 vdd vss bitcell8t
XPC bl blb pcb vdd precharge
XRP rbl pcb vdd rblpre
XWD bl blb d we vdd vss wdrv
X1  rbl rst rstb qb vdd vss nsrsa
.ic v(xr.q)=0 v(xr.qb)={vdd} v(x0.q)=0 v(x0.qb)={vdd}
.control
* the same times as the .param lines above, as vectors
let tcA = 3.5e-9
let trA = tcA + p_rst
let twA = trA + p_rw
let tcB = twA + p_wl + 0.3e-9
let trB = tcB + p_rst
let twB = trB + p_rw
let tcC = twB + p_wl + 0.3e-9
let trC = tcC + p_rst
let twC = trC + p_rw
let tend = twC + p_acc + 0.15e-9
* cycles = 1: cycle A only (the MC: the read after a write, the larger threshold at every corner
* nominally); cycle C's figures are then cycle A's
let full = 1
if cycles < 3
  let full = 0
  let tend = twA + p_acc + 0.15e-9
end
let vh = vdd0/2
let tstp = tstep
* flip windows: WL start to WL 50 % + p_acc
let weA = twA + 25e-12 + p_acc
let weC = twC + 25e-12 + p_acc
let weB = twB + 25e-12 + p_acc
* pulse: charge = ctot*dv, ctot ~ CRBL + the cells and periphery on RBL; at the read port's current icell
* (bitcell8t_rblcap: 50 ps ramps and a flat top), or 100 ps (50 ps ramps) when icell would deliver it in less
let ctot = cbl*cblx + 40e-15
let qmin = icell*100e-12
* a frozen offset (BL-referred, discharge-like) added to every pulse: the no-flip margin's 6 sigma of
* the .noise rms; the noise source's amplitude for its rms on BL
let offv = off_sig*in_rms_uv*1e-6
let nrv = nrms_sig*in_rms_uv*1e-6
let nsc = nrv*(ctot + 5e-15)/5e-15
let nnp = 100
let a1 = twA + 50e-12
let c1 = twC + 50e-12
let ns = nmc
if ns < 1
  let ns = 1
end
let thw = vector(ns + 1)
let thr = vector(ns + 1)
let smg = vector(ns + 1)
* (no measuring transient: the write unverified, -1)
set wokv = "-1"
set rnav = "-1"
setseed $&seed
if nmc > 0
  reset
  stop after $obra_points
end
let w = 0.012
let cenA = 0
let cenC = 0
let defA = 0
let defC = 0
let s = 0
while s < ns
* this sample's BL noise (the same for every transient of the sample)
  if nrv > 0
    let g = sgauss(vector(nnp))
    let pn = vector(2*nnp + 2)
    let k = 0
    while k < nnp
      let pn[2*k] = trA + k*50e-12
      let pn[2*k+1] = nsc*g[k]
      let k = k + 1
    end
    let pn[0] = 0
    let pn[1] = 0
    let pn[2*nnp] = tend + 1e-9
    let pn[2*nnp+1] = 0
    alter @vn[pwl] = pn
  end
  let rA = 1000
  let rC = 1000
  let stage = 0
  if defA*defC > 0
    let stage = 1
  end
  let pass = 0
  while pass < 3
    let pass = pass + 1
    if stage = 0
      let loA = lo0
      let hiA = 0.4
      let loC = lo0
      let hiC = 0.4
      let nit = 11
    else
      let loA = cenA - w
      let hiA = cenA + w
      let loC = cenC - w
      let hiC = cenC + w
      let nit = nfine
    end
    let fA = 0
    let nA = 0
    let fC = 0
    let nC = 0
    let k = 0
    while k < nit
      let dA = (loA + hiA)/2
      let dC = (loC + hiC)/2
      let qqA = ctot*(dA + offv)
      let qqC = ctot*(dC + offv)
      let iA = qqA/100e-12
      let iC = qqC/100e-12
      let a2 = a1 + 50e-12
      let c2 = c1 + 50e-12
      if abs(qqA) > qmin
        let iA = icell*qqA/abs(qqA)
        let a2 = a1 + abs(qqA)/icell - 50e-12
      end
      if abs(qqC) > qmin
        let iC = icell*qqC/abs(qqC)
        let c2 = c1 + abs(qqC)/icell - 50e-12
      end
      let a3 = a2 + 50e-12
      let c3 = c2 + 50e-12
      alter @ird[pwl] = [ 0 0 $&twA 0 $&a1 $&iA $&a2 $&iA $&a3 0 $&twC 0 $&c1 $&iC $&c2 $&iC $&c3 0 ]
      tran $&tstp $&tend
      rusage totiter traniter tranpoints
      meas tran qA max v(qb) from=$&twA to=$&weA
      set qAv = "$&qA"
      set qCv = "$&qA"
      if full > 0
        meas tran qC max v(qb) from=$&twC to=$&weC
        set qCv = "$&qC"
      end
      if k = 0
*       the offset step against the precharge turn-off (cycles A and C): node D at VDD/2 must come
*       first (the pulse comes later: any transient of the sample will do)
        meas tran tdA when v(x1.d)=$&vh rise=1 td=$&trA
        let smA = 1e12*(twA - p_pw - 50e-12 - tdA)
        let sm = smA
        if full > 0
          meas tran tdC when v(x1.d)=$&vh rise=1 td=$&trC
          let smC = 1e12*(twC - p_pw - 50e-12 - tdC)
          if smC < smA
            let sm = smC
          end
        end
        set smv = "$&sm"
      end
      setplot const
      destroy all
      let qa = $qAv
      let qc = $qCv
      if qa > vh
        let hiA = dA
        let fA = 1
      else
        let loA = dA
        let nA = 1
      end
      if qc > vh
        let hiC = dC
        let fC = 1
      else
        let loC = dC
        let nC = 1
      end
      let k = k + 1
    end
    if stage = 0
      let pass = 3
      let cenA = (loA + hiA)/2
      let cenC = (loC + hiC)/2
*     never flipped within 400 mV: undefined
      let defA = fA
      let defC = fC
    else
      let ok = fA*nA*fC*nC
      if ok > 0
        let pass = 3
      else
        let stage = 0
      end
    end
  end
* measure the discharge at the smallest flipping pulses
  let undef = 1 - defA*defC
* the BL drop across the pulse is measured in one more transient for the nominal run and the first MC
* sample; for the other samples it is the same ratio of the pulse's nominal drop (the pulse charge over
* the same bitline), which saves a transient per sample
  let domeas = 0
  if s = 0
    let domeas = 1
  end
  if undef = 0
    if domeas = 0
      let mA = $ratAv*1000*(hiA + offv)
      let mC = $ratCv*1000*(hiC + offv)
      set mAv = "$&mA"
      set mCv = "$&mC"
    end
  end
  if undef + 1 - domeas = 0
    let qqA = ctot*(hiA + offv)
    let qqC = ctot*(hiC + offv)
    let iA = qqA/100e-12
    let iC = qqC/100e-12
    let a2 = a1 + 50e-12
    let c2 = c1 + 50e-12
    if abs(qqA) > qmin
      let iA = icell*qqA/abs(qqA)
      let a2 = a1 + abs(qqA)/icell - 50e-12
    end
    if abs(qqC) > qmin
      let iC = icell*qqC/abs(qqC)
      let c2 = c1 + abs(qqC)/icell - 50e-12
    end
    let a3 = a2 + 50e-12
    let c3 = c2 + 50e-12
    alter @ird[pwl] = [ 0 0 $&twA 0 $&a1 $&iA $&a2 $&iA $&a3 0 $&twC 0 $&c1 $&iC $&c2 $&iC $&c3 0 ]
    tran $&tstp $&tend
    rusage totiter traniter tranpoints
    let tb = twA - 10e-12
    let ta = a3 + 50e-12
    meas tran bA0 find v(rbl) at=$&tb
    meas tran bA1 find v(rbl) at=$&ta
    let mA = 1000*(bA0 - bA1)
    let mC = mA
*   the write held (XR stores 1 at the start of cycle A) and what it left on XR's node RN
    meas tran qwA find v(xr.q) at=$&tcA
    meas tran qbwA find v(xr.qb) at=$&tcA
    meas tran rnA find v(xr.rn) at=$&tb
    let wok = 0
    if qwA > vh
      if qbwA < vh
        let wok = 1
      end
    end
    let rna = 1000*rnA
    set wokv = "$&wok"
    set rnav = "$&rna"
    if full > 0
      let tb = twC - 10e-12
      let ta = c3 + 50e-12
      meas tran bC0 find v(rbl) at=$&tb
      meas tran bC1 find v(rbl) at=$&ta
      let mC = 1000*(bC0 - bC1)
    end
    set mAv = "$&mA"
    set mCv = "$&mC"
    let ratA = mA/(1000*(hiA + offv))
    let ratC = mC/(1000*(hiC + offv))
    set ratAv = "$&ratA"
    set ratCv = "$&ratC"
    if full > 0
*     nominal: the real read of 0 (cycle B), the offset step against the precharge, reset error
      meas tran twlb when v(rwl0)=$&vh rise=1 td=$&tcB
      meas tran tqbb when v(qb)=$&vh rise=1 td=$&twB
      meas tran qB max v(qb) from=$&twB to=$&weB
      let tm = trA - 10e-12
      meas tran vaA find v(x1.a) at=$&tm
      meas tran vxA find v(x1.x) at=$&tm
      let twqb = 1e12*(tqbb - twlb)
      let r0 = 0
      if qB > vh
        let r0 = 1
      end
      let eax = 1000*(vaA - vxA)
      set twqbv = "$&twqb"
      set r0v = "$&r0"
      set eaxv = "$&eax"
    end
    setplot const
    destroy all
  end
  if undef = 0
    let thw[s] = $mAv
    let thr[s] = $mCv
    let smg[s] = $smv
  else
    let thw[s] = 1000
    let thr[s] = 1000
    let smg[s] = -1e9
  end
  let vA = thw[s]
  let vC = thr[s]
  let vS = smg[s]
  echo "SAMPLE $&s $&vA $&vC $&vS"
  if nmc > 0
    reset
    stop after $obra_points
  end
  let s = s + 1
end
* statistics
let nund = 0
let smin = 1e9
let twmin = 1e9
let sw = 0
let sw2 = 0
let sr = 0
let sr2 = 0
let s = 0
while s < ns
  let a = thw[s]
  let b = thr[s]
  if a > 999
    let nund = nund + 1
  end
  if b > 999
    let nund = nund + 1
  end
  if a < twmin
    let twmin = a
  end
  if b < twmin
    let twmin = b
  end
  if smg[s] < smin
    let smin = smg[s]
  end
  let sw = sw + a
  let sw2 = sw2 + a*a
  let sr = sr + b
  let sr2 = sr2 + b*b
  let s = s + 1
end
let den = ns - 1
if den < 1
  let den = 1
end
let mw = sw/ns
let mr = sr/ns
let vw = (sw2 - ns*mw*mw)/den
let vr = (sr2 - ns*mr*mr)/den
if vw < 0
  let vw = 0
end
if vr < 0
  let vr = 0
end
let sgw = sqrt(vw)
let sgr = sqrt(vr)
let tmax = mw
let tlo = mw
if mr > mw
  let tmax = mr
else
  let tlo = mr
end
let sgm = sgw
if sgr > sgw
  let sgm = sgr
end
echo "RESULT thr_w_mv $&mw"
echo "RESULT thr_r_mv $&mr"
echo "RESULT thr_max_mv $&tmax"
echo "RESULT thr_lo_mv $&tlo"
echo "RESULT thr_w_sigma_mv $&sgw"
echo "RESULT thr_r_sigma_mv $&sgr"
echo "RESULT thr_sigma_mv $&sgm"
echo "RESULT n_undef $&nund"
echo "RESULT step_margin_ps $&smin"
* the no-flip margin: the smallest flipping discharge beyond the frozen offset, over samples and cycles
let nfm = twmin - 1000*offv
echo "RESULT noflip_margin_mv $&nfm"
* samples that flip with no discharge at all (beyond the frozen offset)
let nfl = 0
let s = 0
while s < ns
  let a = thw[s] - 1000*offv
  let b = thr[s] - 1000*offv
  if a < 0
    let nfl = nfl + 1
  else
    if b < 0
      let nfl = nfl + 1
    end
  end
  let s = s + 1
end
echo "RESULT flips $&nfl"
echo "RESULT nsamp $&ns"
echo "RESULT seed $&seed"
let cblf = cbl*cblx*1e15
echo "RESULT cbl_ff $&cblf"
echo "RESULT write_ok $wokv"
echo "RESULT rn_a_mv $rnav"
if full > 0
  if nund < 1
    echo "RESULT t_wl_qb_ps $twqbv"
    echo "RESULT read0_ok $r0v"
    echo "RESULT err_ax_mv $eaxv"
  end
end
.endc
.end
