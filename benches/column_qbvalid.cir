* column_qbvalid -- QB valid until it is sampled: a read of 1 with the worst-pattern leakage on the floating BL.
* budget: points=43200 iterations=90000 (per analysis, flow/ngspice.tcl: 4x the most seen, 10791 points and
*   22351 iterations, in the t_watch = 200 ns run at ss_cold; t_watch = 60 ns: 3791 points, 8572 iterations)
* The column of column_threshold: BL floating behind the real precharge cell on the extracted lumped load
*   (cbl, clk from build/results_post/bitcell_blcap_<corner>.txt), the leakage device XLK standing for nleak
*   unselected cells storing 0 on the BL side (off access devices to a 0 V node: the worst data), the real
*   bitcells XR (selected, stores 1 on the BL side: a read of 1, BL is not discharged, QB must stay low) and
*   X0 (unselected, stores 0 on the BL side: it leaks as the XLK cells do; nleak = 126, X0 and XR make
*   p_ncell = 128), the real write driver and the NSR-SA (their own netlists, pre or post).
* Sequence in one transient (D = 0), the column protocol of flow/common.tcl (obra::protocol):
*   precharge on from 0, off at 1.05 ns, write 0 (WE 1.1-3.1 ns: BL to 0 V through wdrv) | precharge start
*   tc = 3.5 ns, reset held from 0 | reset released at tr = tc + p_rst (50 ps edges) | precharge off p_pw
*   before WL (50 ps edge ending at tw - p_pw) | WL of XR rises at tw = tr + p_rw (50 ps), is held p_wl and
*   falls (50 ps; 50 % to 50 %: p_wl) | no precharge and no reset after it: BL floats, the leakage droops it,
*   and QB is watched from WL 50 % (tw50 = tw + 25 ps) to tw50 + t_watch.
*   The start is BL at 0 V after a write of 0, as column_threshold's cycle A (the read after a write; p_rst
*   in flow/common.tcl is held for BL restored from 0 V). A copy of this deck starting precharged (no write)
*   gave the same t_hold_ns (52.70 ns pre and 40.12 ns post at ff_hot, nleak = 126; BL within 0.4 mV of VDD
*   at the release either way: bl_rel_mv).
* Parameters: t_watch (s, required: the watch after WL 50 %; the transient ends at tw50 + t_watch), e_tqv
*   (obra::environ: the datasheet's window, the next reset within e_tqv of WL; p_acc < e_tqv <= t_watch: the
*   time QB must stay valid after WL 50 %, written t_valid below), cbl (F, the lumped
*   load), clk (F, one leakage device's capacitance), icell (A, bitcell_blcap: accepted as the other column
*   benches take it, not used here), cblx (scale of cbl), cnbl (F, the part of cbl coupled to the
*   neighbouring column's BLB, held at VDD here), nleak (cells leaking, worst data; 0: none), tstep (transient
*   print step and largest internal step; 20 ps in every run so far), nmc (0 nominal, else Monte Carlo
*   samples, _mismatch sections), seed, p_* (protocol), e_wqn, e_wqp, e_cq (obra::environ: QB drives the next
*   stage's inverter and e_cq, as the datasheet rates it). A missing t_watch stops ngspice (undefined
*   parameter, exit 1); t_valid outside (p_acc, t_watch] stops the deck (error line, exit 1).
* Figures (nominal): t_hold_ns (WL 50 % to QB's first rise through VDD/2 after it; t_watch when it never
*   crosses, 0 when QB was above VDD/2 between the reset release and WL 50 %), held (1 when QB did not cross
*   within the watch, else 0), qb_peak_mv (the highest QB between tw50 + p_acc and tw50 + t_valid), early
*   (1 when QB crossed VDD/2 before tw50 + t_valid, else 0), dbl_mv (BL at tw50 minus BL at tw50 + t_valid:
*   the leakage plus the steps coupled into BL after WL: its edges, the amplifier settling through C1),
*   dbl_rate_mv_ns (the droop rate over the second half of that window: BL at tw50 + t_valid/2 minus BL at
*   tw50 + t_valid, per ns), dbl_flip_mv (BL at tw50 minus BL where QB crosses, or at the end of the watch
*   when it holds), bl_rel_mv (VDD minus BL at the reset release).
* Monte Carlo (nmc > 0, one transient per sample): t_hold_min_ns (least over the samples), t_hold_mean_ns,
*   n_early (samples crossing before tw50 + t_valid), n_held (samples not crossing within the watch),
*   qb_peak_max_mv, dbl_max_mv, dbl_rate_max_mv_ns, nsamp, seed; per sample "SAMPLE i t_hold_ns qb_peak_mv".
.include setup.inc
.param tc=3.5n
.param tr={tc+p_rst}
.param tw={tr+p_rw}
* the window t_valid is the datasheet's (e_tqv); t_watch is required: without it the tend line stops ngspice
* (undefined parameter)
.param t_valid={e_tqv}
.csparam t_valid={e_tqv}
.param tend={tw+25p+t_watch}
VDD vdd 0 {vdd}
VSS vss 0 0
VRST rst 0 PWL(0 {vdd} {tr} {vdd} {tr+50p} 0)
VRSTB rstb 0 PWL(0 0 {tr} 0 {tr+50p} {vdd})
VPCB pcb 0 PWL(0 0 1n 0 1.05n {vdd} {tc} {vdd} {tc+50p} 0 {tw-p_pw-50p} 0 {tw-p_pw} {vdd})
VWE we 0 PWL(0 0 1.1n 0 1.15n {vdd} 3.1n {vdd} 3.15n 0)
VD d 0 0
VWLR wlr 0 PWL(0 0 {tw} 0 {tw+50p} {vdd} {tw+p_wl} {vdd} {tw+p_wl+50p} 0)
VWL0 wl0 0 0
* the lumped load, less the capacitance of the XLK device (clk each, bitcell_blcap): the cells it stands
* in for are in cbl; the part cnbl couples to the neighbouring column's BLB (node nb, held at VDD)
CBL bl 0 {cbl*cblx - cnbl - max(nleak, 1)*clk}
CNB bl nb {max(cnbl, 1e-18)}
VNB nb 0 {vdd}
CBLB blb 0 {cbl}
* leakage of nleak unselected cells storing 0 on the BL side (off access devices to a 0 V node);
* nleak = 0: their node sits at VDD and nothing leaks
XLK bl 0 lks vss sg13_lv_nmos w=0.30u l=0.13u ng=1 m={max(nleak, 1)}
VLK lks 0 {nleak > 0 ? 0 : vdd}
XR  bl blb wlr vdd vss bitcell
X0  bl blb wl0 vdd vss bitcell
XPC bl blb pcb vdd precharge
XWD bl blb d we vdd vss wdrv
X1  bl rst rstb qb vdd vss nsrsa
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
  tran $&tstp $&tend 0 $&tstp
  rusage totiter traniter tranpoints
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
