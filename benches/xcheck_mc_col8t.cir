* xcheck_mc_col8t -- second measurement of the 8T column's Monte Carlo rows (issue 20)
* xcheck cells: bitcell8t rblpre precharge wdrv nsrsa
* xcheck budget: points=1700
* Rows held (tests/xcheck_mc.tcl): 8t_threshold_sigma, 8t_threshold_mc_undef (spec/table.tcl, tt; the project
* measures them with benches/column8t_threshold.cir, a 100 ps current packet on RBL, seed 1). This deck is
* benches/xcheck_mc_col6t.cir on the 8T read port (read that header for the method; only the column
* differs) and shares no code with the project's: the discharge is a REAL extracted 8T cell's read on RBL,
* its own seed draws the mismatch (flow/xcheck.tcl -mismatch 1).
* The column, every part extracted (flow/xcheck.tcl -net post):
*   X0   the 8T cell written (through BL/BLB, its WL) and read (RWL: RBL - RWL - RN - QB - VSS)
*   XL   the other 127 cells: ONE extracted bitcell8t with m=127, WL and RWL low, storing 1 on the BL side
*        (QB = 0: read stacks off, nothing leaks into RBL, as in the project's threshold rows); the RBL load
*        is the extracted cells' own (read-device junctions, metal3 RBL, couplings to BL/BLB)
*   XRP  the RBL precharge (rblpre), XPC the 6T precharge and XWD the write driver on BL/BLB (PCB drives
*        both precharges), XSA the NSR-SA on RBL
* Protocol times: -param from the Makefile (p_rst, p_rw, p_pw, p_acc, p_wl), as the 6T deck; RWL takes WL's
* place in the read.
* One transient = one read after a full-swing write of the opposite data: X0 (stored 1: QB = 0, stack off)
* is written to 0 (QB = 1) 0.5-3.35 ns, then precharge and reset from tc = 3.5 ns, release at tc + p_rst,
* X0's RWL pulse p_rw later: a fixed 150 ps read (w0), its RWL level bisected, with the 6T deck's
* fallbacks, states, parameters and figures (the discharge is RBL's).

VDD vdd 0 {vdd}
VSS vss 0 0
VRST  rst  0 PWL(0 {vdd} {3.5n+p_rst} {vdd} {3.5n+p_rst+50p} 0)
VRSTB rstb 0 PWL(0 0 {3.5n+p_rst} 0 {3.5n+p_rst+50p} {vdd})
VPCB  pcb  0 PWL(0 0 0.3n 0 0.35n {vdd} 3.45n {vdd} 3.5n 0 {3.5n+p_rst+p_rw-p_pw-50p} 0 {3.5n+p_rst+p_rw-p_pw} {vdd})
VWE   we   0 PWL(0 0 0.5n 0 0.55n {vdd} 3.3n {vdd} 3.35n 0)
VD    d    0 0
VWL   wl0  0 PWL(0 0 0.6n 0 0.65n {vdd} 3.15n {vdd} 3.2n 0)
VRWL  rwl0 0 PWL(0 0 1n 0)
X0  bl blb wl0 rbl rwl0 vdd vss bitcell8t
XL  bl blb 0   rbl 0    vdd vss bitcell8t m=127
XRP rbl pcb vdd rblpre
XPC bl blb pcb vdd precharge
XWD bl blb d we vdd vss wdrv
XSA rbl rst rstb qb vdd vss nsrsa
.ic v(x0.q)={vdd} v(x0.qb)=0 v(xl.q)={vdd} v(xl.qb)=0

.control
let ted = 50e-12
let tc = 3.5e-9
let tr = tc + p_rst
let tw = tr + p_rw
let tpo = tw - p_pw - ted
let tq = tw + ted/2 + p_acc
let tend = tq + 0.1e-9
let vh = vdd/2
let ns = nmc
* per sample: threshold (mV), WL level (V), step margin (ps),
* state (0 level search, 1 undefined, 2 write failed, 3 width search)
let thv = 0*vector(ns)
let av = 0*vector(ns)
let smv = 0*vector(ns)
let stv = 0*vector(ns)
let ntr = 0
let npmax = 0
let asum = 0
let na = 0
let amx = amax*vdd
setseed $&seed
reset
stop after $xc_points
let s = 0
while s < ns
* stage: 2 level search in the bracket blo..bhi (around the mean level so far), 1 level search over 0 .. amax x VDD,
*        0 width search at full swing (w0 .. p_wl: a sample that does not flip at w0 even at amax x VDD)
  let stage = 2
  if na = 0
    let stage = 1
  else
    let blo = asum/na - arel*vdd
    let bhi = asum/na + arel*vdd
  end
  let first = 1
  let wfail = 0
  let fin = 0
  let byw = 0
  let nmi = 0
  while fin = 0
    if stage = 0
      let lo = w0
      let hi = p_wl
      let nit = nfull
    end
    if stage = 1
      let lo = 0
      let hi = amx
      let nit = nfull
    end
    if stage = 2
      if blo < 0
        let blo = 0
      end
      if bhi > amx
        let bhi = amx
      end
      let lo = blo
      let hi = bhi
      let nit = nfine
    end
*   a bracket that follows a missed one keeps what the missed one found (its end is a known outcome)
    if stage + 1 - nmi > 2
      let seenf = 0
      let seenn = 0
      let dlo = 0
      let dhi = 0
    end
    if stage < 2
      let seenf = 0
      let seenn = 0
      let dlo = 0
      let dhi = 0
    end
    let k = 0
    while k < nit
      let x = (lo + hi)/2
      let amp = x
      let w = w0
      if stage = 0
        let amp = vdd
        let w = x
      end
      let t1 = tw + ted
      let t2 = tw + w
      let t3 = tw + w + ted
      alter @vrwl[pwl] = [ 0 0 $&tw 0 $&t1 $&amp $&t2 $&amp $&t3 0 ]
      tran 10e-12 $&tend 0 $&tmax
      let ntr = ntr + 1
      let npt = length(time)
      let tb0 = tw - 10e-12
      let tb1 = t3 + 30e-12
      meas tran m_qmax max v(qb) from=$&tw to=$&tq
      meas tran m_bl0 find v(rbl) at=$&tb0
      meas tran m_bl1 find v(rbl) at=$&tb1
      set npv = "$&npt"
      set qmv = "$&m_qmax"
      set dvv = "$&m_bl0 - $&m_bl1"
      if first > 0
*       once per sample: the write held, and node D against the precharge turn-off
        meas tran m_qw find v(x0.q) at=$&tc
        meas tran m_td when v(xsa.d)=$&vh rise=1 td=$&tr
        set qwv = "$&m_qw"
        set tdv = "$&m_td"
      end
      setplot const
      destroy all
      if $npv > npmax
        let npmax = $npv
      end
      if first > 0
        let first = 0
        let smv[s] = 1e12*(tpo - $tdv)
        if $qwv > vh
          let wfail = 1
          let k = nit
        end
      end
      let dv = 1000*($dvv)
      if $qmv > vh
        let hi = x
        let dhi = dv
        let seenf = 1
      else
        let lo = x
        let dlo = dv
        let seenn = 1
      end
      let k = k + 1
    end
    let fin = 1
    if wfail = 0
      if stage = 0
        let byw = 1
      end
      if stage = 1
        if seenf = 0
*         no flip up to amax x VDD: by width
          let fin = 0
          let stage = 0
        end
      end
      if stage = 2
*       the bracket missed: the next one reaches 2 x arel x VDD further on the side of the threshold, from
*       the last level tried (so it holds the edge the missed one ended at); after nmiss of them, the full range
        if seenf*seenn = 0
          let fin = 0
          let nmi = nmi + 1
          if seenf = 0
            if bhi > amx - 1e-6
              let stage = 0
            end
            let blo = lo
            let bhi = bhi + 2*arel*vdd
          end
          if seenn = 0
            let bhi = hi
            let blo = blo - 2*arel*vdd
          end
          if nmi > 3
            if stage = 2
              let stage = 1
            end
          end
        end
      end
    end
  end
  if wfail > 0
    let stv[s] = 2
  else
    if seenf > 0
      let thv[s] = dhi
      if seenn > 0
        let thv[s] = (dlo + dhi)/2
      end
      if byw > 0
        let stv[s] = 3
        let av[s] = vdd
      else
        let av[s] = hi
        let asum = asum + hi
        let na = na + 1
      end
    else
      let stv[s] = 1
    end
  end
  let a = thv[s]
  let b = av[s]
  let c = smv[s]
  let u = stv[s]
  echo "SAMPLE $&s thr_mv $&a wl_v $&b step_ps $&c state $&u"
  reset
  stop after $xc_points
  let s = s + 1
end
* statistics over the measured samples (states 0 and 3); the step margin over every sample
let nu = 0
let nwf = 0
let nbw = 0
let n = 0
let sm = 0
let sm2 = 0
let smin = 1e9
let ss1 = 0
let ss2 = 0
let s = 0
while s < ns
  if stv[s] = 1
    let nu = nu + 1
  end
  if stv[s] = 2
    let nwf = nwf + 1
  end
  if stv[s] = 3
    let nbw = nbw + 1
  end
  if stv[s] = 0
    let n = n + 1
    let sm = sm + thv[s]
    let sm2 = sm2 + thv[s]*thv[s]
  end
  if stv[s] = 3
    let n = n + 1
    let sm = sm + thv[s]
    let sm2 = sm2 + thv[s]*thv[s]
  end
  if smv[s] < smin
    let smin = smv[s]
  end
  let ss1 = ss1 + smv[s]
  let ss2 = ss2 + smv[s]*smv[s]
  let s = s + 1
end
let mean = 0
let sig = 0
if n > 1
  let mean = sm/n
  let var = (sm2 - n*mean*mean)/(n - 1)
  if var > 0
    let sig = sqrt(var)
  end
end
let smean = ss1/ns
let ssig = 0
if ns > 1
  let var = (ss2 - ns*smean*smean)/(ns - 1)
  if var > 0
    let ssig = sqrt(var)
  end
end
echo "XC thr_mean_mv $&mean"
echo "XC thr_sigma_mv $&sig"
echo "XC n_undef $&nu"
echo "XC n_wfail $&nwf"
echo "XC n_bywidth $&nbw"
echo "XC n_meas $&n"
let amean = 0
if na > 0
  let amean = asum/na
end
echo "XC level_mean_v $&amean"
echo "XC step_margin_ps $&smin"
echo "XC step_mean_ps $&smean"
echo "XC step_sigma_ps $&ssig"
echo "XC nsamp $&ns"
echo "XC seed $&seed"
echo "XC ntran $&ntr"
echo "XC max_points $&npmax"
.endc
.end
