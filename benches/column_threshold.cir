* column_threshold -- the spec measurement of the flip threshold: the NSR-SA read as the column reads.
* budget: points=9200 iterations=25000 (per analysis, flow/ngspice.tcl: 4x the most seen, 2297 points and 6219 iterations)
* The bitline FLOATS behind the real precharge cell; its load is the extracted one:
*   CBL = (p_ncell - 2) x c_cell (bitcell_blcap on the extracted bitcell) + the 2 real bitcells
*   + the real periphery on BL (precharge, write driver, NSR-SA: their own netlists, pre or post).
* One column protocol for every corner (flow/common.tcl obra::protocol, written into setup.inc):
*   precharge start = reset asserted | reset held p_rst | RSTB up | WL up p_rw later |
*   precharge off p_pw before WL | QB must pass VDD/2 within p_acc of WL 50 % (the WL-to-QB limit).
* Sequence in one transient (D = 0):
*   write 0 (WE 1.1-3.1 ns: BL to 0 V) | cycle A: read of cell XR (stores 1, BL side high) plus a
*   discharge pulse dvA at WL | cycle B: read of cell X0 (stores 0: BL discharges for p_wl, QB flips)
*   | cycle C: read of XR plus a pulse dvC at WL.
*   A = read after a full-swing write, C = read after a read of the opposite data.
* A pulse is a current from BL at the rate a real cell discharges it: the extracted cell's read current
* icell (bitcell_blcap), ramped in 50 ps, held as long as the charge needs; a charge that icell
* delivers in less than 100 ps is a 100 ps pulse (50 ps ramps) of smaller amplitude. (A 100 ps pulse of
* any size brought the discharge to a step: at ss the amplifier then had more time to regenerate than a
* real read gives it, and the threshold read 15 mV low against a real cell's, tests/xcheck_figures.tcl.)
* The figure is the BL discharge measured across the pulse (BL 10 ps before it minus BL 50 ps after it
* ends) at the smallest pulse that flips QB inside the access window. Both pulses are bisected in the
* same transients.
* Parameters: cbl (F, the lumped load), clk (F, one leakage device's capacitance, bitcell_blcap), icell
*   (A, the cell's read current: the pulse's rate, bitcell_blcap), cblx (its scale: the +-30 % sweep), cnbl (F, its part to the neighbouring BLB), nbfr (that BLB's
*   fall during the read, x VDD), nleak (cells leaking, worst data), in_rms_uv (BL-referred rms of the
*   noise frozen at reset release, nsrsa_noise), off_sig (a frozen offset of off_sig x in_rms added,
*   discharge-like, to every pulse), nrms_sig (BL noise of nrms_sig x in_rms rms), tstep (transient
*   print and largest internal step, 20 ps; the MC runs at 50 ps: thresholds within 0.25 mV of 20 ps
*   at tt/ss, schematic and extracted), nfine (halvings of an MC sample's +-12 mV fine search: 7 = 0.19 mV,
*   6 = 0.38 mV), lo0 (V, lower end of the search: < 0 lets a margin go negative), cycles (3: A, B, C;
*   1: cycle A alone, as the MC runs), nmc (0 nominal, else Monte Carlo samples, _mismatch sections),
*   seed, p_* (protocol), bnc (1: the supplies VDD, VSA, VGS from a netlist given after the stage,
*   -netlist pre+FILE: the tile's supply bounce, column_bounce, flow/bounce_replay.tcl; 0: ideal).
* Nominal: full search 0..400 mV, 11 halvings (0.2 mV). MC: the first sample full, the others a fine
*   search of +-12 mV around the first sample's figure (nfine halvings), full if it missed.
* Figures: thr_w_mv (after write), thr_r_mv (after a read of 0), thr_max_mv / thr_lo_mv (worse of the
*   two, upper and lower), over MC: *_sigma_mv, n_undef (no flip within 400 mV in either cycle),
*   nsamp, seed, step_margin_ps (precharge-off start minus node D at VDD/2, the smaller of cycles A
*   and C, minimum over the samples: the offset step must land while the precharge holds BL; an
*   undefined sample counts -1e9); nominal: t_wl_qb_ps of the real read of 0 (cycle B), read0_ok,
*   err_ax_mv (A - X 10 ps before release, cycle A). Per sample: "SAMPLE i thr_w thr_r step_margin".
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
* supplies: ideal (bnc = 0), or (bnc = 1) the supply the worst amplifier of sixteen saw in column_bounce,
* replayed in every cycle by the sources VDD, VSA, VGS of the netlist given after the stage
* (flow/bounce_replay.tcl: the macro's VDD pin, the amplifier's own VDD and VSS, each against the VSS pin,
* from the release to the end of the access window; the settled reset supply before it); the cells, precharge
* and write driver then take the pin's VDD
.if (bnc > 0)
.else
VDD vdd 0 {vdd}
.endif
VSS vss 0 0
VRST rst 0 PWL(0 {vdd} {trA} {vdd} {trA+50p} 0 {tcB} 0 {tcB+50p} {vdd} {trB} {vdd} {trB+50p} 0
+ {tcC} 0 {tcC+50p} {vdd} {trC} {vdd} {trC+50p} 0)
VRSTB rstb 0 PWL(0 0 {trA} 0 {trA+50p} {vdd} {tcB} {vdd} {tcB+50p} 0 {trB} 0 {trB+50p} {vdd}
+ {tcC} {vdd} {tcC+50p} 0 {trC} 0 {trC+50p} {vdd})
VPCB pcb 0 PWL(0 0 1n 0 1.05n {vdd} {tcA} {vdd} {tcA+50p} 0 {twA-p_pw-50p} 0 {twA-p_pw} {vdd}
+ {tcB} {vdd} {tcB+50p} 0 {twB-p_pw-50p} 0 {twB-p_pw} {vdd}
+ {tcC} {vdd} {tcC+50p} 0 {twC-p_pw-50p} 0 {twC-p_pw} {vdd})
VWE we 0 PWL(0 0 1.1n 0 1.15n {vdd} 3.1n {vdd} 3.15n 0)
VD d 0 0
VWLR wlr 0 PWL(0 0 {twA} 0 {twA+50p} {vdd} {twA+p_wl+0.2n} {vdd} {twA+p_wl+0.25n} 0
+ {twC} 0 {twC+50p} {vdd} {twC+p_wl+0.2n} {vdd} {twC+p_wl+0.25n} 0)
VWL0 wl0 0 PWL(0 0 {twB} 0 {twB+50p} {vdd} {twB+p_wl+0.2n} {vdd} {twB+p_wl+0.25n} 0)
Ird bl 0 PWL(0 0 1n 0)
* the lumped load; the part cnbl couples to the neighbouring column's BLB (node nb), static unless
* nbfr > 0: then nb falls by nbfr x VDD over p_wl from WL (cycles A and C; the no-flip margin)
* less the capacitance of the XLK device below (clk each, bitcell_blcap): the cells it stands in for are in cbl
CBL bl 0 {cbl*cblx - cnbl - max(nleak, 1)*clk}
CNB bl nb {max(cnbl, 1e-18)}
* (nbfr = 0: a plain source, no breakpoints: a breakpoint while QB is near-metastable at the window's end
* stalled ngspice, timestep too small)
.if (nbfr > 0)
VNB nb 0 PWL(0 {vdd} {twA} {vdd} {twA+p_wl} {vdd*(1-nbfr)} {twA+p_wl+0.2n} {vdd*(1-nbfr)} {twA+p_wl+0.25n} {vdd}
+ {twC} {vdd} {twC+p_wl} {vdd*(1-nbfr)} {twC+p_wl+0.2n} {vdd*(1-nbfr)} {twC+p_wl+0.25n} {vdd})
.else
VNB nb 0 {vdd}
.endif
CBLB blb 0 {cbl}
* leakage of nleak unselected cells storing 0 on the BL side (off access devices to a 0 V node);
* nleak = 0: their node sits at VDD and nothing leaks
XLK bl 0 lks vss sg13_lv_nmos w=0.30u l=0.13u ng=1 m={max(nleak, 1)}
VLK lks 0 {nleak > 0 ? 0 : vdd}
* band-limited BL noise (rms nrms_sig x in_rms_uv on BL, a Gaussian sample every 50 ps from release to the end of
* the window, linearly interpolated, written in .control from sgauss: fixed by setseed) through 5 fF
VN vn 0 PWL(0 0 1n 0)
CN vn bl {nrms_sig*in_rms_uv > 0 ? 5f : 1e-18}
XR  bl blb wlr vdd vss bitcell
X0  bl blb wl0 vdd vss bitcell
XPC bl blb pcb vdd precharge
XWD bl blb d we vdd vss wdrv
.if (bnc > 0)
X1  bl rst rstb qb vsa gsa nsrsa
.else
X1  bl rst rstb qb vdd vss nsrsa
.endif
.ic v(xr.q)={vdd} v(xr.qb)=0 v(x0.q)=0 v(x0.qb)={vdd}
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
* pulse: charge = ctot*dv, ctot ~ CBL + the cells on BL; at the cell's read current icell (50 ps ramps and a
* flat top), or 100 ps (50 ps ramps) when icell would deliver it in less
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
    meas tran bA0 find v(bl) at=$&tb
    meas tran bA1 find v(bl) at=$&ta
    let mA = 1000*(bA0 - bA1)
    let mC = mA
    if full > 0
      let tb = twC - 10e-12
      let ta = c3 + 50e-12
      meas tran bC0 find v(bl) at=$&tb
      meas tran bC1 find v(bl) at=$&ta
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
      meas tran twlb when v(wl0)=$&vh rise=1 td=$&tcB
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
if full > 0
  if nund < 1
    echo "RESULT t_wl_qb_ps $twqbv"
    echo "RESULT read0_ok $r0v"
    echo "RESULT err_ax_mv $eaxv"
  end
end
.endc
.end
