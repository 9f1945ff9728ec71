* column_read -- one bitline column at schematic level: write 0, read, write 1, read.
* budget: points=26000 iterations=67000 (per analysis, flow/ngspice.tcl: 4x the most seen, 6278 points and 16733 iterations)
* Column: 1 real bitcell (XC, starts at Q=1 via .ic so the first write really flips it),
*  CBL = CBLB = 60 fF lumped for the other 127 cells + wire (see nsrsa_threshold.cir),
*  leakage of the other 127 cells: one kit NMOS XLK = the 127 off access devices (W = 0.30u,
*  L = 0.13u, m = 127, gate at 0) from BL to their storage node taken at VSS: worst case for a
*  read '1' (all other cells store 0 on the BL side; their BLB side is at VDD and does not leak).
*  precharge (PCB low = on), wdrv (D, WE), nsrsa on BL (RST/RSTB), latchsa on BL/BLB (SAE).
* Timing (ns, 50 ps edges):  precharge 0-2 | write 0: WE 2.2-4.7, WL 2.5-4.5 | precharge 5-11.7 |
*  RSTB up 10.5 | read 0: WL 11.8-14.8 (RSTB rises 1.3 ns before WL), SAE at WL50% + tsae |
*  precharge + reset 15.5-20.3 (D -> 1 at 15.8) | write 1: WE 17.5-20.0, WL 17.8-19.8 |
*  precharge 20.3-27.0 | RSTB up 25.8 | read 1: WL 27.1-30.1, SAE at WL50% + tsae | end 30.6.
*  Reset lasts 5.45 ns from the precharge start after a write: at ss the precharge takes ~2.2 ns to
*  restore BL from 0 V, then node A needs the datasheet's t_RST = 3 ns to re-settle (nsrsa_wthreshold).
*  Strobe delay tsae = 0.5 ns after WL 50 % (ideal source).
* Precharge stays on until 0.1 ns before WL, after RSTB rises: the NSR-SA's offset step (D, ~1 ns after
*  RSTB) lands while BL is held, so it lifts only A (BL floating, it would lift BL too and the read would
*  need ~40 mV more discharge: benches/nsrsa_threshold_floating.cir, tpc -0.2 vs 1.2 ns).
* Figures: t_wl_qb_ps (read 0: WL 50% -> QB 50% rising), read0_ok (QB high in read 0),
*  read1_ok (QB stays below VDD/2 through read 1 and its 3 ns WL pulse),
*  t_latch_ps (read 1: WL 50% -> latch Q 50% rising; in read 0 Q stays low),
*  latch0_ok/latch1_ok, wr0_ok/wr1_ok (cell Q after each write), bl_droop1_mv (VDD - min BL in read 1; negative = WL/SAE
*  coupling lifts BL above VDD), t_wl_bl90_ps (read 0: WL 50% -> BL down 90 mV),
*  dv_sae_mv (BLB - BL at the read-0 strobe).
* -param nmc=N (with -mismatch 1): N fixed-seed samples (setseed {seed}), RESULT mean/sigma/mean+3sigma
*  of both delays (t_wl_qb_m3s_ps = mean + 3 sigma) and the number of failing samples.
*  short=1: tran step 5 ps; short=0: step and max step 2 ps (accuracy check). Nominal figures come from the first (nmc=0: the only) run.
.include setup.inc
.param tsae=0.5n
.csparam tsae=0.5n
VDD vdd 0 {vdd}
VSS vss 0 0
VPCB pcb 0 PWL(0 0 2n 0 2.05n {vdd} 5n {vdd} 5.05n 0 11.65n 0 11.7n {vdd} 15.5n {vdd} 15.55n 0
+ 17.3n 0 17.35n {vdd} 20.3n {vdd} 20.35n 0 26.95n 0 27n {vdd})
VWE we 0 PWL(0 0 2.2n 0 2.25n {vdd} 4.7n {vdd} 4.75n 0 17.5n 0 17.55n {vdd} 20n {vdd} 20.05n 0)
VD d 0 PWL(0 0 15.8n 0 15.85n {vdd})
VWL wl 0 PWL(0 0 2.5n 0 2.55n {vdd} 4.5n {vdd} 4.55n 0 11.8n 0 11.85n {vdd} 14.8n {vdd} 14.85n 0
+ 17.8n 0 17.85n {vdd} 19.8n {vdd} 19.85n 0 27.1n 0 27.15n {vdd} 30.1n {vdd} 30.15n 0)
VRST rst 0 PWL(0 {vdd} 10.5n {vdd} 10.55n 0 15.5n 0 15.55n {vdd} 25.8n {vdd} 25.85n 0)
VRSTB rstb 0 PWL(0 0 10.5n 0 10.55n {vdd} 15.5n {vdd} 15.55n 0 25.8n 0 25.85n {vdd})
VSAE sae 0 PWL(0 0 {11.825n+tsae-25p} 0 {11.825n+tsae+25p} {vdd} 15.3n {vdd} 15.35n 0
+ {27.125n+tsae-25p} 0 {27.125n+tsae+25p} {vdd} 30.6n {vdd})
XC   bl blb wl vdd vss bitcell
XLK  bl 0 vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 m=127
CBL  bl 0 60f
CBLB blb 0 60f
XPC  bl blb pcb vdd precharge
XWD  bl blb d we vdd vss wdrv
XSA  bl rst rstb qb vdd vss nsrsa
XLS  bl blb sae q vdd vss latchsa
.ic v(xc.q)={vdd} v(xc.qb)=0
.control
let vh = vdd0/2
let tsa = 11.825e-9 + tsae
let nrun = nmc
if nrun < 1
  let nrun = 1
else
  let sd = seed
  setseed $&sd
  reset
  stop after $obra_points
end
let s1 = 0
let s1q = 0
let s2 = 0
let s2q = 0
let nfail = 0
let i = 0
while i < nrun
  if short = 1
    tran 5p 30.6n
    rusage totiter traniter tranpoints
  else
    tran 2p 30.6n 0 2p
    rusage totiter traniter tranpoints
  end
  meas tran twl0 when v(wl)=$&vh rise=1 td=11.3n
  meas tran tqb0 when v(qb)=$&vh rise=1 td=11.3n
  meas tran qbmax0 max v(qb) from=11.8n to=15.5n
  meas tran qbmax1 max v(qb) from=27.1n to=30.6n
  meas tran twl1 when v(wl)=$&vh rise=1 td=26.6n
  meas tran tq1 when v(q)=$&vh rise=1 td=26.6n
  meas tran qend0 find v(q) at=15.2n
  meas tran qend1 find v(q) at=30.5n
  meas tran cq0 find v(xc.q) at=4.9n
  meas tran cq1 find v(xc.q) at=20.2n
  let v90 = vdd0 - 0.09
  meas tran tbl90 when v(bl)=$&v90 fall=1 td=11.8n
  meas tran blmin1 min v(bl) from=27.1n to=30.6n
  meas tran bl_s find v(bl) at=$&tsa
  meas tran blb_s find v(blb) at=$&tsa
  let tqbv = 1e12*(tqb0 - twl0)
  let tlav = 1e12*(tq1 - twl1)
  let r0 = 0
  let r1 = 0
  let l0 = 0
  let l1 = 0
  let w0 = 0
  let w1 = 0
  if qbmax0 gt vh
    let r0 = 1
  end
  if qbmax1 lt vh
    let r1 = 1
  end
  if qend0 lt vh
    let l0 = 1
  end
  if qend1 gt vh
    let l1 = 1
  end
  if cq0 lt vh
    let w0 = 1
  end
  if cq1 gt vh
    let w1 = 1
  end
  let dr = 1000*(vdd0 - blmin1)
  let dvs = 1000*(blb_s - bl_s)
  let tb90 = 1e12*(tbl90 - twl0)
  set v1 = "$&tqbv"
  set v2 = "$&tlav"
  set v3 = "$&r0"
  set v4 = "$&r1"
  set v5 = "$&l0"
  set v6 = "$&l1"
  set v7 = "$&w0"
  set v8 = "$&w1"
  set v9 = "$&dr"
  set v10 = "$&dvs"
  set v11 = "$&tb90"
  setplot const
  destroy all
  let a = $v1
  let b = $v2
  let ok = $v3 * $v4 * $v5 * $v6 * $v7 * $v8
  if i = 0
    echo "RESULT t_wl_qb_ps $v1"
    echo "RESULT t_latch_ps $v2"
    echo "RESULT read0_ok $v3"
    echo "RESULT read1_ok $v4"
    echo "RESULT latch0_ok $v5"
    echo "RESULT latch1_ok $v6"
    echo "RESULT wr0_ok $v7"
    echo "RESULT wr1_ok $v8"
    echo "RESULT bl_droop1_mv $v9"
    echo "RESULT dv_sae_mv $v10"
    echo "RESULT t_wl_bl90_ps $v11"
  end
  echo "SAMPLE $&i t_wl_qb_ps $v1 t_latch_ps $v2 ok $&ok"
  if ok < 1
    let nfail = nfail + 1
  end
  let s1 = s1 + a
  let s1q = s1q + a*a
  let s2 = s2 + b
  let s2q = s2q + b*b
  let i = i + 1
  if nmc > 0
    reset
    stop after $obra_points
  end
end
if nmc > 1
  let m1 = s1/nmc
  let sg1 = sqrt((s1q - nmc*m1*m1)/(nmc - 1))
  let m2 = s2/nmc
  let sg2 = sqrt((s2q - nmc*m2*m2)/(nmc - 1))
  let p1 = m1 + 3*sg1
  let p2 = m2 + 3*sg2
  echo "RESULT t_wl_qb_mean_ps $&m1"
  echo "RESULT t_wl_qb_sigma_ps $&sg1"
  echo "RESULT t_wl_qb_m3s_ps $&p1"
  echo "RESULT t_latch_mean_ps $&m2"
  echo "RESULT t_latch_sigma_ps $&sg2"
  echo "RESULT t_latch_m3s_ps $&p2"
  echo "RESULT mc_nfail $&nfail"
  echo "RESULT nsamp $&nmc"
  echo "RESULT seed $&sd"
end
.endc
.end
