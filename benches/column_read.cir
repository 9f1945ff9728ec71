* column_read -- one bitline column at schematic level: write 0, read, write 1, read.
* Column: 1 real bitcell (XC, starts at Q=1 via .ic so the first write really flips it),
*  CBL = CBLB = 60 fF lumped for the other 127 cells + wire (see nsrsa_threshold.cir),
*  leakage of the other 127 cells: one kit NMOS XLK = the 127 off access devices (W = 0.30u,
*  L = 0.13u, m = 127, gate at 0) from BL to their storage node taken at VSS: worst case for a
*  read '1' (all other cells store 0 on the BL side; their BLB side is at VDD and does not leak).
*  precharge (PCB low = on), wdrv (D, WE), nsrsa on BL (RST/RSTB), latchsa on BL/BLB (SAE).
* Timing (ns, 50 ps edges):  precharge 0-2 | write 0: WE 2.2-4.7, WL 2.5-4.5 | precharge 5-9.4 |
*  RSTB up 8.2 | read 0: WL 9.5-12.5 (RSTB rises 1.3 ns before WL), SAE at WL50% + tsae |
*  precharge + reset 13.2-18 (D -> 1 at 13.5) | write 1: WE 15.2-17.7, WL 15.5-17.5 |
*  precharge 18-22.4 | RSTB up 21.2 | read 1: WL 22.5-25.5, SAE at WL50% + tsae | end 26.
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
VPCB pcb 0 PWL(0 0 2n 0 2.05n {vdd} 5n {vdd} 5.05n 0 9.35n 0 9.4n {vdd} 13.2n {vdd} 13.25n 0
+ 15n 0 15.05n {vdd} 18n {vdd} 18.05n 0 22.35n 0 22.4n {vdd})
VWE we 0 PWL(0 0 2.2n 0 2.25n {vdd} 4.7n {vdd} 4.75n 0 15.2n 0 15.25n {vdd} 17.7n {vdd} 17.75n 0)
VD d 0 PWL(0 0 13.5n 0 13.55n {vdd})
VWL wl 0 PWL(0 0 2.5n 0 2.55n {vdd} 4.5n {vdd} 4.55n 0 9.5n 0 9.55n {vdd} 12.5n {vdd} 12.55n 0
+ 15.5n 0 15.55n {vdd} 17.5n {vdd} 17.55n 0 22.5n 0 22.55n {vdd} 25.5n {vdd} 25.55n 0)
VRST rst 0 PWL(0 {vdd} 8.2n {vdd} 8.25n 0 13.2n 0 13.25n {vdd} 21.2n {vdd} 21.25n 0)
VRSTB rstb 0 PWL(0 0 8.2n 0 8.25n {vdd} 13.2n {vdd} 13.25n 0 21.2n 0 21.25n {vdd})
VSAE sae 0 PWL(0 0 {9.525n+tsae-25p} 0 {9.525n+tsae+25p} {vdd} 13n {vdd} 13.05n 0
+ {22.525n+tsae-25p} 0 {22.525n+tsae+25p} {vdd} 26n {vdd})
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
let tsa = 9.525e-9 + tsae
let nrun = nmc
if nrun < 1
  let nrun = 1
else
  let sd = seed
  setseed $&sd
  reset
end
let s1 = 0
let s1q = 0
let s2 = 0
let s2q = 0
let nfail = 0
let i = 0
while i < nrun
  if short = 1
    tran 5p 26n
  else
    tran 2p 26n 0 2p
  end
  meas tran twl0 when v(wl)=$&vh rise=1 td=9n
  meas tran tqb0 when v(qb)=$&vh rise=1 td=9n
  meas tran qbmax0 max v(qb) from=9.5n to=13.2n
  meas tran qbmax1 max v(qb) from=22.5n to=26n
  meas tran twl1 when v(wl)=$&vh rise=1 td=22n
  meas tran tq1 when v(q)=$&vh rise=1 td=22n
  meas tran qend0 find v(q) at=12.9n
  meas tran qend1 find v(q) at=25.9n
  meas tran cq0 find v(xc.q) at=4.9n
  meas tran cq1 find v(xc.q) at=17.9n
  let v90 = vdd0 - 0.09
  meas tran tbl90 when v(bl)=$&v90 fall=1 td=9.5n
  meas tran blmin1 min v(bl) from=22.5n to=26n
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
