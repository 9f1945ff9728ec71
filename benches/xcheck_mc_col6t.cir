* xcheck_mc_col6t -- second measurement of the 6T column's Monte Carlo rows (issue 20)
* xcheck cells: bitcell nsrsa precharge wdrv
* xcheck budget: points=1700
* Rows held (tests/xcheck_mc.tcl): threshold_sigma, threshold_mc_undef, step_margin_mc (spec/table.tcl; the
* project measures them with benches/column_threshold.cir, a 100 ps current packet on BL, seed 1). This deck
* shares no code with it: the discharge is a REAL extracted cell's read, its own seed draws the mismatch
* (flow/xcheck.tcl -mismatch 1: the kit's _mismatch sections, every device of every cell).
* The column, every part extracted (flow/xcheck.tcl -net post):
*   X0   the cell that is written and read (bitcell)
*   XL   the other 127 cells of a 128-cell bitline: ONE extracted bitcell instance with m=127, its WL low,
*        storing 1 on the BL side (nothing leaks from BL: the project's threshold rows leak nothing either);
*        the BL/BLB load is the extracted cells' own (junctions, wiring, couplings), not a lump
*   XPC  precharge, XWD write driver, XSA the NSR-SA on BL
* Protocol times (-param from the Makefile, the datasheet's column protocol; not read from flow/common.tcl):
*   p_rst reset held from the precharge start, p_rw RSTB rise to WL rise, p_pw precharge off (PCB risen)
*   this long before WL starts to rise, p_acc access window (QB past VDD/2 within p_acc of WL 50 %),
*   p_wl the longest word-line pulse of a read. Control edges 50 ps.
* One transient = one read after a full-swing write:
*   0.5-3.35 ns write: PCB high (off from 0.35 ns), WE high, X0's WL 0.6-3.2 ns, D = 0: X0 (stored 1) is
*               written to 0, BL at 0 V (checked: X0's Q below VDD/2 at tc, else the sample is n_wfail)
*   tc = 3.5 ns precharge on (reset held since t = 0: RST high, RSTB low)
*   tr = tc + p_rst  RST falls, RSTB rises (the NSR-SA released; its offset step fires)
*   tw = tr + p_rw   X0's word line rises (50 ps edges) to a level a for a 50 %-width w0: the real cell's
*                    read ramp on BL
*   flip: QB above VDD/2 before tw + 25 ps + p_acc
* Threshold of a sample: the BL discharge (BL 10 ps before WL rises minus BL 30 ps after WL has fallen) at
* the smallest flipping read, the midpoint of the discharges of the last flipping and last non-flipping
* read. The read lasts w0 (150 ps, -param) in every sample and at every corner; each sample bisects the
* WL level a: the first over 0 .. amax x VDD in nfull halvings, the others over the mean level so far
* +- arel x VDD in nfine halvings (a bracket that does not hold both outcomes is followed by one from its
* last level tried, a known outcome, to 2 x arel x VDD beyond its end on the side the threshold lies; after
* three such, the full range).
* Where the cell is too weak to give the threshold in 150 ps the word line goes above VDD (ss: ~1.75 V).
* Why a short, fixed read and not a full-swing read bisected on its width (the nominal 8T deck's method):
* at ss the threshold and its spread grow with the read's duration. The same 12 draws (seed 20) at ss, this
* bench: the project's kind of 100 ps current packet 93.2 mV / sigma 1.58 mV; a real read of 150 ps 95.0 /
* 1.69; of 250 ps 99.0 / 1.77; of 480 ps (1.2 x the full-swing threshold width, level near VDD) 110.6 /
* 2.23 mV. At tt and ff the duration hardly matters (12 draws: 1.39 vs 1.53, 1.06 vs 1.04 mV; at tt over
* the 40 draws of the run: packet 1.341, 150 ps read 1.338 mV). A width bisection also lets the cell's own
* current mismatch move when the discharge ends (at ss 0.1 mV per ps of width: 2.6 mV rms over 10 samples).
* A 150 ps read lands the discharge where the project's packet puts it; full-swing reads are the nominal
* 8T deck's (benches/xcheck_8t_col.cir).
* A sample that does not flip at w0 even at amax x VDD is searched by width (w0 .. p_wl at full swing,
* nfull halvings: n_bywidth, counted in the statistics); one that does not flip with the full p_wl pulse is
* undefined (n_undef: this bench's range, a discharge of ~1 V at tt).
* Step margin per sample (the first transient of the sample): the precharge-off instant (PCB starts to rise,
* tw - p_pw - 50 ps) minus the instant the NSR-SA's delayed reset (its node D) passes VDD/2; the figure is
* the smallest over every sample, as the row's.
* Time step: tmax 50 ps against 20 ps, 10 samples at ff: sigma 1.184 vs 1.171 mV, mean 77.47 vs 77.62 mV,
* step margin 740.9 vs 741.8 ps (100 ps: sigma 1.087 mV, step margin 735 ps: not used).
* Parameters: nmc samples, seed (setseed), w0, amax, nfull, nfine, arel, tmax (largest internal step), p_*.
* Figures: thr_mean_mv, thr_sigma_mv (sample standard deviation, n-1, over the measured samples), n_undef,
*   n_wfail, n_bywidth, n_meas, level_mean_v (mean WL level), step_margin_ps (min), step_mean_ps,
*   step_sigma_ps, nsamp, seed, ntran (transients run), max_points (the most time points of one transient:
*   the budget is 4x). Per sample a log line "SAMPLE i thr_mv T wl_v A step_ps S state U" (state 0 level,
*   1 undefined, 2 write failed, 3 by width).

VDD vdd 0 {vdd}
VSS vss 0 0
VRST  rst  0 PWL(0 {vdd} {3.5n+p_rst} {vdd} {3.5n+p_rst+50p} 0)
VRSTB rstb 0 PWL(0 0 {3.5n+p_rst} 0 {3.5n+p_rst+50p} {vdd})
VPCB  pcb  0 PWL(0 0 0.3n 0 0.35n {vdd} 3.45n {vdd} 3.5n 0 {3.5n+p_rst+p_rw-p_pw-50p} 0 {3.5n+p_rst+p_rw-p_pw} {vdd})
VWE   we   0 PWL(0 0 0.5n 0 0.55n {vdd} 3.3n {vdd} 3.35n 0)
VD    d    0 0
VWL   wl0  0 PWL(0 0 0.6n 0 0.65n {vdd} 3.15n {vdd} 3.2n 0)
X0  bl blb wl0 vdd vss bitcell
XL  bl blb 0   vdd vss bitcell m=127
XPC bl blb pcb vdd precharge
XWD bl blb d we vdd vss wdrv
XSA bl rst rstb qb vdd vss nsrsa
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
      alter @vwl[pwl] = [ 0 0 0.6e-9 0 0.65e-9 $&vdd 3.15e-9 $&vdd 3.2e-9 0 $&tw 0 $&t1 $&amp $&t2 $&amp $&t3 0 ]
      tran 10e-12 $&tend 0 $&tmax
      let ntr = ntr + 1
      let npt = length(time)
      let tb0 = tw - 10e-12
      let tb1 = t3 + 30e-12
      meas tran m_qmax max v(qb) from=$&tw to=$&tq
      meas tran m_bl0 find v(bl) at=$&tb0
      meas tran m_bl1 find v(bl) at=$&tb1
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
