* column_qbvalid -- QB valid until it is sampled: a read of 1 with the worst-pattern leakage on the floating BL,
*   under the no-flip row's disturbances when they are given (the neighbour's BLB, the frozen offset, the BL
*   noise, the replayed supply bounce: Makefile qbvalid_args, bnc=1).
* budget: points=84900 iterations=173000 (per analysis, flow/ngspice.tcl: 4x the most seen, 21208 points and
*   43222 iterations, in a t_watch = 200 ns run at ss_cold post with every disturbance (the noise's 50 ps points
*   are breakpoints); the Makefile's t_watch = 60 ns: 7358 points, 15929 iterations with them (ff_hot post),
*   3791 points, 8579 iterations without)
* The column of column_threshold: BL floating behind the real precharge cell on the extracted lumped load
*   (cbl, clk from build/results_post/bitcell_blcap_<corner>.txt), the leakage device XLK standing for nleak
*   unselected cells storing 0 on the BL side (off access devices to a 0 V node: the worst data), the real
*   bitcells XR (selected, stores 1 on the BL side: a read of 1, BL is not discharged, QB must stay low) and
*   X0 (unselected, stores 0 on the BL side: it leaks as the XLK cells do; nleak = 126, X0 and XR make
*   p_ncell = 128), the real write driver and the NSR-SA (their own netlists, pre or post).
* Sequence in one transient (D = 0), the column protocol of flow/common.tcl (obra::protocol):
*   precharge on from 0, off at 1.05 ns, write 0 (WE 1.1-3.1 ns: BL to 0 V through wdrv) | precharge start
*   tc = 3.5 ns (= tcA, the cycle start a replayed supply is placed against), reset held from 0 | reset released
*   at tr = tc + p_rst (50 ps edges) | precharge off p_pw before WL (50 ps edge ending at tw - p_pw) | WL of XR
*   rises at tw = tr + p_rw (50 ps), is held p_wl and falls (50 ps; 50 % to 50 %: p_wl) | no precharge and no
*   reset after it: BL floats, the leakage droops it, and QB is watched from WL 50 % (tw50 = tw + 25 ps) to
*   tw50 + t_watch.
*   The start is BL at 0 V after a write of 0, as column_threshold's cycle A (the read after a write; p_rst
*   in flow/common.tcl is held for BL restored from 0 V). A copy of this deck starting precharged (no write)
*   gave the same t_hold_ns (52.70 ns pre and 40.12 ns post at ff_hot, nleak = 126, no disturbance; BL within
*   0.4 mV of VDD at the release either way: bl_rel_mv).
* The disturbances, each off by default (a run without them gives the figures of the deck before them: t_hold_ns
*   52.9006 pre and 40.3429 post at ff_hot, bit for bit):
*   the neighbour: cnbl of BL's load couples to the neighbouring column's BLB, which falls by nbfr x VDD over
*     p_wl from WL and stays down to the end of the watch (it read a 1 and is not restored before the next
*     precharge);
*   the offset: a frozen offset off_sig x in_rms_uv, BL-referred, discharge-like: its charge on BL's whole
*     capacitance taken from BL at WL at the cell's read rate icell (below), for the rest of the watch;
*   the noise: nrms_sig x in_rms_uv band-limited BL noise from the release to the end of the watch (sgauss
*     samples every 50 ps through 5 fF, fixed by setseed; its rms is that of each sample, the straight lines
*     between them carry about 0.82 of it, as in column_threshold);
*   the supply (bnc = 1): the droop amplifier's supply of column_bounce replayed once (flow/bounce_replay.tcl
*     -once), the amplifier on vsa/gsa.
*   The Makefile runs all four (qbvalid_args: nbfr = 1, off_sig = 6, nrms_sig = 1, bnc = 1); its figures are in
*   build/results{,_post}/column_qbvalid_<corner>.txt and reports/spec_pre_post.txt. (In a development run at
*   ff_hot after extraction, on issue 48's branch, the neighbour alone shortened the hold the most, the offset
*   next, the noise little; the replayed droop lengthened it slightly, the overshoot's supply more: the replayed
*   amplifier's VSS sits above the VSS pin in the reset and returns to it by the recording's end, which is held.)
* Parameters: t_watch (s, required: the watch after WL 50 %; the transient ends at tw50 + t_watch), e_tqv
*   (obra::environ: the datasheet's window, the next reset within e_tqv of WL; p_acc < e_tqv <= t_watch: the
*   time QB must stay valid after WL 50 %, written t_valid below), cbl (F, the lumped
*   load), clk (F, one leakage device's capacitance), icell (A, bitcell_blcap: the cell's read current, the
*   rate the offset's charge is taken at), cblx (scale of cbl), cnbl (F, the part of cbl coupled to the
*   neighbouring column's BLB), nbfr (that BLB's fall from WL, x VDD; 0: held at VDD), nleak (cells leaking,
*   worst data; 0: none), in_rms_uv (uV, BL-referred rms of the amplifier's noise frozen at reset release,
*   nsrsa_noise), off_sig (the frozen offset, x in_rms_uv; 0: none), nrms_sig (the BL noise's rms, x in_rms_uv;
*   0: none), bnc (1: the supplies VDD, VSA, VGS from a netlist given after the stage, -netlist pre+FILE,
*   flow/bounce_replay.tcl -once; 0: ideal), tstep (transient print step and largest internal step; 20 ps in
*   every run so far), nmc (0 nominal, else Monte Carlo samples, _mismatch sections), seed (setseed: the
*   mismatch and the noise), p_* (protocol), e_wqn, e_wqp, e_cq (obra::environ: QB drives the next stage's
*   inverter and e_cq, as the datasheet rates it). A missing t_watch stops ngspice (undefined parameter, exit
*   1); t_valid outside (p_acc, t_watch] stops the deck (error line, exit 1), and so does bnc = 1 when the pin's
*   VDD or the amplifier's VDD - VSS is more than 50 mV off the corner's supply at the release (no replayed
*   supply netlist: the nodes float; another corner's; a per-cycle replay stops ngspice: no tcB).
* Figures (nominal): t_hold_ns (WL 50 % to QB's first rise through VDD/2 after it; t_watch when it never
*   crosses, 0 when QB was above VDD/2 between the reset release and WL 50 %), held (1 when QB did not cross
*   within the watch, else 0), qb_peak_mv (the highest QB between tw50 + p_acc and tw50 + t_valid), early
*   (1 when QB crossed VDD/2 before tw50 + t_valid, else 0), dbl_mv (BL at tw50 minus BL at tw50 + t_valid:
*   the leakage plus the steps coupled into BL after WL: its edges, the amplifier settling through C1, the
*   neighbour's fall past tw50, the offset's charge past tw50, the noise), dbl_rate_mv_ns (the droop rate over
*   the second half of that window: BL at tw50 + t_valid/2 minus BL at tw50 + t_valid, per ns), dbl_flip_mv
*   (BL at tw50 minus BL where QB crosses, or at the end of the watch when it holds), bl_rel_mv (the corner's
*   VDD minus BL at the reset release; bnc = 1: BL is precharged to the replayed pin VDD).
* Monte Carlo (nmc > 0, one transient per sample, each with its own noise draw): t_hold_min_ns (least over the
*   samples), t_hold_mean_ns, n_early (samples crossing before tw50 + t_valid), n_held (samples not crossing
*   within the watch), qb_peak_max_mv, dbl_max_mv, dbl_rate_max_mv_ns, nsamp, seed; per sample
*   "SAMPLE i t_hold_ns qb_peak_mv" (sample k's draws depend on the seed and k alone: a run of fewer samples
*   gives the first ones of a longer run).
.include setup.inc
.param tc=3.5n
.param tr={tc+p_rst}
.param tw={tr+p_rw}
* the window t_valid is the datasheet's (e_tqv); t_watch is required: without it the tend line stops ngspice
* (undefined parameter)
.param t_valid={e_tqv}
.csparam t_valid={e_tqv}
.param tend={tw+25p+t_watch}
* supplies: ideal (bnc = 0), or (bnc = 1) the supply the worst amplifier of sixteen saw in column_bounce,
* replayed once by the sources VDD, VSA, VGS of the netlist given after the stage (flow/bounce_replay.tcl
* -once: the macro's VDD pin and the amplifier's own VDD and VSS, each against the VSS pin; the settled reset
* value up to the recorded span, which is placed p_rst - trel after the cycle start tcA, as recorded to the
* recording's end, then its last value held for the rest of the watch); the cells, precharge, write driver and
* QB's load then take the pin's VDD, the amplifier vsa/gsa
.param tcA={tc}
.if (bnc > 0)
.else
VDD vdd 0 {vdd}
.endif
VSS vss 0 0
VRST rst 0 PWL(0 {vdd} {tr} {vdd} {tr+50p} 0)
VRSTB rstb 0 PWL(0 0 {tr} 0 {tr+50p} {vdd})
VPCB pcb 0 PWL(0 0 1n 0 1.05n {vdd} {tc} {vdd} {tc+50p} 0 {tw-p_pw-50p} 0 {tw-p_pw} {vdd})
VWE we 0 PWL(0 0 1.1n 0 1.15n {vdd} 3.1n {vdd} 3.15n 0)
VD d 0 0
VWLR wlr 0 PWL(0 0 {tw} 0 {tw+50p} {vdd} {tw+p_wl} {vdd} {tw+p_wl+50p} 0)
VWL0 wl0 0 0
* the lumped load, less the capacitance of the XLK device (clk each, bitcell_blcap): the cells it stands
* in for are in cbl; less the noise source's 5 fF when it is there (below: BL keeps its extracted
* capacitance, the droop its rate); the part cnbl couples to the neighbouring column's BLB (node nb): at VDD
* unless nbfr > 0, then nb falls by nbfr x VDD over p_wl from WL (tw to tw + p_wl, linear) and STAYS down to
* the end of the watch (the neighbour's read discharged its BLB; nothing restores it before the next precharge)
CBL bl 0 {cbl*cblx - cnbl - max(nleak, 1)*clk - (nrms_sig*in_rms_uv > 0 ? 5f : 0)}
CNB bl nb {max(cnbl, 1e-18)}
.if (nbfr > 0)
VNB nb 0 PWL(0 {vdd} {tw} {vdd} {tw+p_wl} {vdd*(1-nbfr)})
.else
VNB nb 0 {vdd}
.endif
* the frozen offset (off_sig x in_rms_uv, BL-referred, discharge-like), as column_threshold applies it to its
* pulses: the charge qoff = ctot x off_sig x in_rms_uv (ctot = cbl x cblx + 40 fF, column_threshold's
* estimate of BL's whole capacitance) taken from BL by a current source from WL start (tw): ramped in 50 ps to
* the cell's read current icell, held to tw + qoff/icell, ramped to 0 in 50 ps; a charge icell delivers in
* less than 100 ps is taken at qoff/100ps (50 ps ramps, a 50 ps top: tw to tw + 150 ps). BL floats after it:
* the offset stays on BL for the rest of the watch. (off_sig x in_rms_uv = 0: no source)
.param qoff={(cbl*cblx + 40f)*off_sig*in_rms_uv*1e-6}
.param ioff={qoff > icell*100p ? icell : qoff/100p}
.param toff={qoff > icell*100p ? tw + qoff/icell : tw + 100p}
.if (off_sig*in_rms_uv > 0)
Ird bl 0 PWL(0 0 {tw} 0 {tw+50p} {ioff} {toff} {ioff} {toff+50p} 0)
.endif
* band-limited BL noise (rms nrms_sig x in_rms_uv on BL): a Gaussian sample every 50 ps from the reset release
* tr to the end of the watch, linearly interpolated (0 at tr), written in .control from sgauss (fixed by
* setseed; a new draw per Monte Carlo sample), through 5 fF taken out of CBL above (column_threshold adds its
* 5 fF to BL: there the figure is a discharge, here a droop time, which 5 fF more on BL made 3 % longer).
* (nrms_sig x in_rms_uv = 0: no source)
.if (nrms_sig*in_rms_uv > 0)
VN vn 0 PWL(0 0 1n 0)
CN vn bl 5f
.endif
CBLB blb 0 {cbl}
* leakage of nleak unselected cells storing 0 on the BL side (off access devices to a 0 V node);
* nleak = 0: their node sits at VDD and nothing leaks
XLK bl 0 lks vss sg13_lv_nmos w=0.30u l=0.13u ng=1 m={max(nleak, 1)}
VLK lks 0 {nleak > 0 ? 0 : vdd}
XR  bl blb wlr vdd vss bitcell
X0  bl blb wl0 vdd vss bitcell
XPC bl blb pcb vdd precharge
XWD bl blb d we vdd vss wdrv
.if (bnc > 0)
X1  bl rst rstb qb vsa gsa nsrsa
.else
X1  bl rst rstb qb vdd vss nsrsa
.endif
* QB's load as the datasheet rates it: the next stage's inverter and e_cq
XQN qo qb vss vss sg13_lv_nmos w={e_wqn} l=0.13u ng=1
XQP qo qb vdd vdd sg13_lv_pmos w={e_wqp} l=0.13u ng=1
CQ qb 0 {e_cq}
.ic v(xr.q)={vdd} v(xr.qb)=0 v(x0.q)=0 v(x0.qb)={vdd}
.control
* the same times as the .param lines above, as vectors
let tc = 3.5e-9
let tr = tc + p_rst
let tw = tr + p_rw
let tw50 = tw + 25e-12
let tend = tw50 + t_watch
let tacc = tw50 + p_acc
let tval = tw50 + t_valid
let tr1 = tw50 + t_valid/2
if t_valid > t_watch
  echo "error: t_valid $&t_valid > t_watch $&t_watch"
  quit 1
end
if t_valid <= p_acc
  echo "error: t_valid $&t_valid <= p_acc $&p_acc"
  quit 1
end
let vh = vdd0/2
let tstp = tstep
* the BL noise: its rms on BL, the source's amplitude through 5 fF of BL's whole capacitance (ctot, as the
* offset's; the 5 fF are part of it), its points (0 at 0 and at tr, then one every 50 ps from tr + 50 ps past tend)
let nrv = nrms_sig*in_rms_uv*1e-6
let ctot = cbl*cblx + 40e-15
let nsc = nrv*ctot/5e-15
let nnp = floor((tend - tr)/50e-12) + 2
let ns = nmc
if ns < 1
  let ns = 1
end
let thv = vector(ns + 1)
let pkv = vector(ns + 1)
let dbv = vector(ns + 1)
let hdv = vector(ns + 1)
let rtv = vector(ns + 1)
setseed $&seed
if nmc > 0
  reset
  stop after $obra_points
end
let s = 0
while s < ns
* this sample's BL noise
  if nrv > 0
    let g = sgauss(vector(nnp))
    let pn = vector(2*nnp + 4)
    let pn[0] = 0
    let pn[1] = 0
    let pn[2] = tr
    let pn[3] = 0
    let k = 0
    while k < nnp
      let pn[2*k+4] = tr + (k + 1)*50e-12
      let pn[2*k+5] = nsc*g[k]
      let k = k + 1
    end
    alter @vn[pwl] = pn
  end
  tran $&tstp $&tend 0 $&tstp
  rusage totiter traniter tranpoints
* bnc = 1: the replayed supply must be there and of this corner (a missing netlist leaves vdd, vsa, gsa
* floating, and the run would hold): the pin's VDD and the amplifier's VDD - VSS within 50 mV of the corner's
* supply 10 ps before the release (the corners' supplies lie 120 mV apart; the recorded reset level was at most
* 8.2 mV under it, the amplifier's at ff_hot, in every column_bounce run)
  if bnc > 0
    let tck = tr - 10e-12
    meas tran vdck find v(vdd) at=$&tck
    meas tran vsck find v(vsa) at=$&tck
    meas tran vgck find v(gsa) at=$&tck
    if abs(vdck - vdd0) > 0.05
      echo "error: bnc = 1 but the pin's VDD is $&vdck V at the release, not the corner's $&vdd0 V (no replayed supply, or another corner's)"
      quit 1
    end
    if abs(vsck - vgck - vdd0) > 0.05
      let vack = vsck - vgck
      echo "error: bnc = 1 but the amplifier's VDD - VSS is $&vack V at the release, not the corner's $&vdd0 V (no replayed supply, or another corner's)"
      quit 1
    end
  end
* QB before WL (from the reset release): above VDD/2 there, the read has failed (t_hold 0)
  meas tran qpre max v(qb) from=$&tr to=$&tw50
  meas tran qpost max v(qb) from=$&tw50 to=$&tend
  meas tran qpk max v(qb) from=$&tacc to=$&tval
  meas tran bw find v(bl) at=$&tw50
  meas tran bv find v(bl) at=$&tval
  meas tran b1 find v(bl) at=$&tr1
  meas tran be find v(bl) at=$&tend
  meas tran brl find v(bl) at=$&tr
  let th = 0
  let hd = 0
  let bx = be
  if qpre < vh
    if qpost > vh
*     a rising crossing exists after tw50 (QB was below VDD/2 there): its time, and BL there
      meas tran tq when v(qb)=$&vh rise=1 td=$&tw50
      let th = tq - tw50
      meas tran bq find v(bl) at=$&tq
      let bx = bq
    else
      let th = t_watch
      let hd = 1
    end
  end
  let thn = 1e9*th
  let pkm = 1000*qpk
  let dbm = 1000*(bw - bv)
  let dfm = 1000*(bw - bx)
  let rtm = 1000*(b1 - bv)/(1e9*(tval - tr1))
  let blr = 1000*(vdd0 - brl)
  set thv_s = "$&thn"
  set hd_s = "$&hd"
  set pk_s = "$&pkm"
  set db_s = "$&dbm"
  set df_s = "$&dfm"
  set rt_s = "$&rtm"
  set bl_s = "$&blr"
  setplot const
  destroy all
  let thv[s] = $thv_s
  let hdv[s] = $hd_s
  let pkv[s] = $pk_s
  let dbv[s] = $db_s
  let rtv[s] = $rt_s
  let a = thv[s]
  let b = pkv[s]
  echo "SAMPLE $&s $&a $&b"
  if nmc > 0
    reset
    stop after $obra_points
  end
  let s = s + 1
end
let tvn = 1e9*t_valid
if nmc > 0
  let tmin = 1e9
  let tsum = 0
  let ne = 0
  let nh = 0
  let pmax = -1e9
  let dmax = -1e9
  let rmax = -1e9
  let s = 0
  while s < ns
    let a = thv[s]
    let tsum = tsum + a
    if a < tmin
      let tmin = a
    end
    if hdv[s] > 0
      let nh = nh + 1
    else
      if a < tvn
        let ne = ne + 1
      end
    end
    if pkv[s] > pmax
      let pmax = pkv[s]
    end
    if dbv[s] > dmax
      let dmax = dbv[s]
    end
    if rtv[s] > rmax
      let rmax = rtv[s]
    end
    let s = s + 1
  end
  let tmean = tsum/ns
  echo "RESULT t_hold_min_ns $&tmin"
  echo "RESULT t_hold_mean_ns $&tmean"
  echo "RESULT n_early $&ne"
  echo "RESULT n_held $&nh"
  echo "RESULT qb_peak_max_mv $&pmax"
  echo "RESULT dbl_max_mv $&dmax"
  echo "RESULT dbl_rate_max_mv_ns $&rmax"
  echo "RESULT nsamp $&ns"
  echo "RESULT seed $&seed"
else
  let a = thv[0]
  let ea = 0
  if hdv[0] < 1
    if a < tvn
      let ea = 1
    end
  end
  echo "RESULT t_hold_ns $&a"
  echo "RESULT held $hd_s"
  echo "RESULT qb_peak_mv $pk_s"
  echo "RESULT early $&ea"
  echo "RESULT dbl_mv $db_s"
  echo "RESULT dbl_rate_mv_ns $rt_s"
  echo "RESULT dbl_flip_mv $df_s"
  echo "RESULT bl_rel_mv $bl_s"
end
.endc
.end
