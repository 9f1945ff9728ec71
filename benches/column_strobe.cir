* column_strobe -- the column read with the latch SA strobed by a real timing circuit (sastrobe, a delay
* budget: points=33000 iterations=88000 (per analysis, flow/ngspice.tcl: 4x the most seen, 8100 points and 21844 iterations)
* chain from WL, cells/sastrobe) instead of an ideal source: write 0, read 0, write 1, read 1, on the
* column protocol of every other column bench (obra::protocol: reset p_rst from the precharge start,
* RSTB p_rw before WL, precharge off p_pw before WL, WL pulse p_wl), with the extracted bitline load.
* (benches/column_read.cir, the ideal strobe 0.5 ns after WL on a 60 fF line, stays for comparison;
* ideal=1 here strobes this column by an ideal source tsae after WL 50 %.)
* Column: the cell under test XC (starts at Q=1 via .ic, so the first write flips it), CBL = cbl + 1 fF
*  (the other p_ncell-1 cells + wire, bitcell_blcap on the extracted bitcell; + the real cell's share),
*  CBLB = cbl; leakage of the other p_ncell-1 cells, worst data for each read: in read 0 they all store
*  1 (their BLB side leaks, BLB droops, the differential shrinks), in read 1 they all store 0 (BL leaks);
*  precharge, write driver, NSR-SA on BL (RST/RSTB), latch SA on BL/BLB; SAE also loads
*  nsae_other x the latch's SAE pin (4.14 fF at tt, pin_caps): the other latches of the word the strobe drives.
* Parameters (all required, no defaults in this deck): wk (0: the cell netlist given; > 0: the weakest cell,
*  bitcell_wk below, both devices of each read path (access, pull-down) at +wk sigma of V_T at once),
*  ideal (1: ideal strobe tsae after WL 50 %; 0: sastrobe), tsae, cbl (F), clk (F, one XLK device, bitcell_blcap), nsae_other,
*  off_3s_mv (the latch's 3-sigma input offset, latchsa_offset MC: the differential the sizing asks for),
*  tmarg_f (the timing margin for variation and tracking, a fraction of t_sae), nmc/seed (Monte Carlo, _mismatch).
* Figures: t_wl_qb_ps (read 0: WL 50 % -> NSR-SA QB 50 % rising), t_latch_ps (read 1: WL 50 % -> latch Q
*  50 % rising), t_sae_ps (WL 50 % -> SAE 50 %, the later of the two reads), dv0_sae_mv (read 0: BLB - BL
*  at SAE 50 %), dv1_sae_mv (read 1: BL - BLB), dv_sae_mv (the smaller), t_req_ps (WL 50 % -> the
*  differential reaching off_3s_mv, the later read), slack_ps = t_sae - t_req (the smaller of the reads),
*  dv_marg_mv (the differential tmarg_f x t_sae BEFORE the strobe, the smaller read: what the latch sees
*  if the strobe comes early by the margin), marg_ok (dv_marg_mv > off_3s_mv),
*  read0_ok/read1_ok (QB), latch0_ok/latch1_ok (Q at the end of each WL pulse), wr0_ok/wr1_ok,
*  t_pc_ps (precharge start after the write of 0 -> BL within 50 mV of VDD and |BL - BLB| < 5 mV: the
*  bitline restore a latch-only column needs before its next WL), sae_ok (SAE low 0.4 ns before the WL of read 1: the latch follows the precharged lines
*  again; SAE also fires during a write, harmless: the latch only senses).
*  MC (nmc > 0): mean / sigma / mean+3 sigma of t_wl_qb and t_latch, mean / sigma / mean-3 sigma of
*  dv_sae, mean / sigma of t_sae, mc_nfail (a sample with a wrong read or write). Per sample:
*  "SAMPLE i t_wl_qb_ps t_latch_ps dv_sae_mv t_sae_ps ok".
.include setup.inc
* the weakest cell: the bitcell with its gates behind DC sources (a gate-source shift = a V_T shift):
*  access MA1/MA2 +wk x 19.7 mV (3.9 mV um / sqrt(0.30 x 0.13)), pull-down MN1/MN2 +wk x 14.0 mV
*  (3.9 / sqrt(0.60 x 0.13)): both at once, a read current lower than wk sigma of its distribution.
.subckt bitcell_wk BL BLB WL VDD VSS
VA1 WL GA1 {wk*0.0197}
VA2 WL GA2 {wk*0.0197}
VN1 QB GN1 {wk*0.0140}
VN2 Q  GN2 {wk*0.0140}
XMA1 BL  GA1 Q  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMA2 BLB GA2 QB VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMN1 Q  GN1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XMN2 QB GN2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XMP1 Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMP2 QB Q  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends bitcell_wk
* times: write 0 (WE 1.1-5.6 ns, WL 1.3-5.3 ns: the write driver takes ~2 ns to pull the
*  extracted load to 0 V at ss) | cycle A: precharge + reset from tcA, RSTB at trA,
*  read 0 at twA | cycle B: precharge + reset from tcB, D -> 1, write 1 (precharge off tcB+2.4 ns,
*  WE tcB+2.5..7.0 ns, WL tcB+2.7..6.7 ns) | cycle C: precharge from tcC (reset held since tcB), RSTB at
*  trC, read 1 at twC | end twC + p_wl + 0.3 ns.
.param tcA=5.7n
.param trA={tcA+p_rst}
.param twA={trA+p_rw}
.param tcB={twA+p_wl+0.1n}
.param tcC={tcB+7.1n}
.param trC={tcC+p_rst}
.param twC={trC+p_rw}
.param tend={twC+p_wl+0.3n}
VDD vdd 0 {vdd}
VSS vss 0 0
VPCB pcb 0 PWL(0 0 1n 0 1.05n {vdd} {tcA} {vdd} {tcA+50p} 0 {twA-p_pw-50p} 0 {twA-p_pw} {vdd}
+ {tcB} {vdd} {tcB+50p} 0 {tcB+2.4n} 0 {tcB+2.45n} {vdd} {tcC} {vdd} {tcC+50p} 0 {twC-p_pw-50p} 0 {twC-p_pw} {vdd})
VWE we 0 PWL(0 0 1.1n 0 1.15n {vdd} 5.6n {vdd} 5.65n 0 {tcB+2.5n} 0 {tcB+2.55n} {vdd} {tcB+7.0n} {vdd} {tcB+7.05n} 0)
VD d 0 PWL(0 0 {tcB+0.3n} 0 {tcB+0.35n} {vdd})
VWL wl 0 PWL(0 0 1.3n 0 1.35n {vdd} 5.3n {vdd} 5.35n 0 {twA} 0 {twA+50p} {vdd} {twA+p_wl} {vdd} {twA+p_wl+50p} 0
+ {tcB+2.7n} 0 {tcB+2.75n} {vdd} {tcB+6.7n} {vdd} {tcB+6.75n} 0 {twC} 0 {twC+50p} {vdd} {twC+p_wl} {vdd} {twC+p_wl+50p} 0)
VRST rst 0 PWL(0 {vdd} {trA} {vdd} {trA+50p} 0 {tcB} 0 {tcB+50p} {vdd} {trC} {vdd} {trC+50p} 0)
VRSTB rstb 0 PWL(0 0 {trA} 0 {trA+50p} {vdd} {tcB} {vdd} {tcB+50p} 0 {trC} 0 {trC+50p} {vdd})
* leakers: source at 0 V = leaking (read 0: the BLB side, read 1: the BL side), at VDD = not
VLK0 lk0 0 PWL(0 {vdd} {tcB} {vdd} {tcB+50p} 0)
VLK1 lk1 0 PWL(0 0 {tcB} 0 {tcB+50p} {vdd})
XLK0 bl 0 lk0 vss sg13_lv_nmos w=0.30u l=0.13u ng=1 m={p_ncell-1}
XLK1 blb 0 lk1 vss sg13_lv_nmos w=0.30u l=0.13u ng=1 m={p_ncell-1}
* less the junctions of p_ncell - 2 of the XLK cells, which cbl holds already (clk each, bitcell_blcap)
CBL  bl 0 {cbl+1f - (p_ncell - 2)*clk}
CBLB blb 0 {cbl - (p_ncell - 2)*clk}
.if (wk > 0)
XC   bl blb wl vdd vss bitcell_wk
.else
XC   bl blb wl vdd vss bitcell
.endif
XPC  bl blb pcb vdd precharge
XWD  bl blb d we vdd vss wdrv
XSA  bl rst rstb qb vdd vss nsrsa
XLS  bl blb sae q vdd vss latchsa
CSAE sae 0 {nsae_other*4.14f}
.if (ideal > 0)
VSAE sae 0 PWL(0 0 {twA+25p+tsae-25p} 0 {twA+25p+tsae+25p} {vdd} {twA+p_wl} {vdd} {twA+p_wl+50p} 0
+ {twC+25p+tsae-25p} 0 {twC+25p+tsae+25p} {vdd} {twC+p_wl} {vdd} {twC+p_wl+50p} 0)
.else
VLNK saex sae 0
.endif
* the strobe cell is always there (ngspice expands subckts before it weighs a top-level .if); with
* ideal=1 its output saex drives nothing
XST  wl saex vdd vss sastrobe
.ic v(xc.q)={vdd} v(xc.qb)=0
.control
let vh = vdd0/2
let tcA = 5.7e-9
let twA = tcA + p_rst + p_rw
let tcB = twA + p_wl + 0.1e-9
let tcC = tcB + 7.1e-9
let twC = tcC + p_rst + p_rw
let tend = twC + p_wl + 0.3e-9
let tmA = twA - 0.4e-9
let tmC = twC - 0.4e-9
let teA = twA + p_wl
let teC = twC + p_wl
let tw0 = tcB + 2.6e-9
let tw1 = tcC - 0.05e-9
let tpc = tcA + 1e-12
let v50 = vdd0 - 0.05
let vq = off_3s_mv/1000
let nrun = nmc
let sd = seed
if nrun < 1
  let nrun = 1
else
  setseed $&sd
  reset
  stop after $obra_points
end
let s1 = 0
let s1q = 0
let s2 = 0
let s2q = 0
let s3 = 0
let s3q = 0
let s4 = 0
let s4q = 0
let nfail = 0
let i = 0
while i < nrun
  tran 5p $&tend
  rusage totiter traniter tranpoints
  meas tran twl0 when v(wl)=$&vh rise=1 td=$&tmA
  meas tran tqb0 when v(qb)=$&vh rise=1 td=$&tmA
  meas tran tsa0 when v(sae)=$&vh rise=1 td=$&tmA
  meas tran twl1 when v(wl)=$&vh rise=1 td=$&tmC
  meas tran tq1 when v(q)=$&vh rise=1 td=$&tmC
  meas tran tsa1 when v(sae)=$&vh rise=1 td=$&tmC
  meas tran qbmax0 max v(qb) from=$&twA to=$&teA
  meas tran qbmax1 max v(qb) from=$&twC to=$&teC
  meas tran qend0 find v(q) at=$&teA
  meas tran qend1 find v(q) at=$&teC
  meas tran cq0 find v(xc.q) at=$&tw0
  meas tran cq1 find v(xc.q) at=$&tw1
  meas tran saelo find v(sae) at=$&tmC
  let tsA = tsa0
  let tsC = tsa1
  meas tran bl0 find v(bl) at=$&tsA
  meas tran blb0 find v(blb) at=$&tsA
  meas tran bl1 find v(bl) at=$&tsC
  meas tran blb1 find v(blb) at=$&tsC
  let dd0 = v(blb) - v(bl)
  let dd1 = v(bl) - v(blb)
  meas tran treq0 when dd0=$&vq rise=1 td=$&twA
  meas tran treq1 when dd1=$&vq rise=1 td=$&twC
  meas tran tpcd when v(bl)=$&v50 rise=1 td=$&tpc
  let ddpc = v(bl) - v(blb)
  meas tran tpce when ddpc=-0.005 rise=1 td=$&tpc
  let tmg0 = tsa0 - tmarg_f*(tsa0 - twl0)
  let tmg1 = tsa1 - tmarg_f*(tsa1 - twl1)
  meas tran mbl0 find v(bl) at=$&tmg0
  meas tran mblb0 find v(blb) at=$&tmg0
  meas tran mbl1 find v(bl) at=$&tmg1
  meas tran mblb1 find v(blb) at=$&tmg1
  let tqbv = 1e12*(tqb0 - twl0)
  let tlav = 1e12*(tq1 - twl1)
  let ts0 = 1e12*(tsa0 - twl0)
  let ts1 = 1e12*(tsa1 - twl1)
  let tsv = ts0
  if ts1 > ts0
    let tsv = ts1
  end
  let dv0 = 1000*(blb0 - bl0)
  let dv1 = 1000*(bl1 - blb1)
  let dvs = dv0
  if dv1 < dv0
    let dvs = dv1
  end
  let tr0 = 1e12*(treq0 - twl0)
  let tr1 = 1e12*(treq1 - twl1)
  let trq = tr0
  if tr1 > tr0
    let trq = tr1
  end
  let sl0 = ts0 - tr0
  let sl1 = ts1 - tr1
  let slk = sl0
  if sl1 < sl0
    let slk = sl1
  end
  let tpcv = 1e12*(tpcd - tcA)
  if tpce > tpcd
    let tpcv = 1e12*(tpce - tcA)
  end
  let dm0 = 1000*(mblb0 - mbl0)
  let dm1 = 1000*(mbl1 - mblb1)
  let dmg = dm0
  if dm1 < dm0
    let dmg = dm1
  end
  let mok = 0
  if dmg > off_3s_mv
    let mok = 1
  end
  let r0 = 0
  let r1 = 0
  let l0 = 0
  let l1 = 0
  let w0 = 0
  let w1 = 0
  let so = 0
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
  if saelo lt vh
    let so = 1
  end
  set v1 = "$&tqbv"
  set v2 = "$&tlav"
  set v3 = "$&r0"
  set v4 = "$&r1"
  set v5 = "$&l0"
  set v6 = "$&l1"
  set v7 = "$&w0"
  set v8 = "$&w1"
  set v9 = "$&tsv"
  set v10s = "$&dv0"
  set v11 = "$&dv1"
  set v12 = "$&dvs"
  set v13 = "$&trq"
  set v14 = "$&slk"
  set v15 = "$&tpcv"
  set v16 = "$&so"
  set v17 = "$&dmg"
  set v18 = "$&mok"
  setplot const
  destroy all
  let a = $v1
  let b = $v2
  let c = $v12
  let e = $v9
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
    echo "RESULT t_sae_ps $v9"
    echo "RESULT dv0_sae_mv $v10s"
    echo "RESULT dv1_sae_mv $v11"
    echo "RESULT dv_sae_mv $v12"
    echo "RESULT t_req_ps $v13"
    echo "RESULT slack_ps $v14"
    echo "RESULT t_pc_ps $v15"
    echo "RESULT sae_ok $v16"
    echo "RESULT dv_marg_mv $v17"
    echo "RESULT marg_ok $v18"
  end
  echo "SAMPLE $&i t_wl_qb_ps $v1 t_latch_ps $v2 dv_sae_mv $v12 t_sae_ps $v9 ok $&ok"
  if ok < 1
    let nfail = nfail + 1
  end
  let s1 = s1 + a
  let s1q = s1q + a*a
  let s2 = s2 + b
  let s2q = s2q + b*b
  let s3 = s3 + c
  let s3q = s3q + c*c
  let s4 = s4 + e
  let s4q = s4q + e*e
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
  let m3 = s3/nmc
  let sg3 = sqrt((s3q - nmc*m3*m3)/(nmc - 1))
  let m4 = s4/nmc
  let sg4 = sqrt((s4q - nmc*m4*m4)/(nmc - 1))
  let p1 = m1 + 3*sg1
  let p2 = m2 + 3*sg2
  let p3 = m3 - 3*sg3
  echo "RESULT t_wl_qb_mean_ps $&m1"
  echo "RESULT t_wl_qb_sigma_ps $&sg1"
  echo "RESULT t_wl_qb_m3s_ps $&p1"
  echo "RESULT t_latch_mean_ps $&m2"
  echo "RESULT t_latch_sigma_ps $&sg2"
  echo "RESULT t_latch_m3s_ps $&p2"
  echo "RESULT dv_sae_mean_mv $&m3"
  echo "RESULT dv_sae_sigma_mv $&sg3"
  echo "RESULT dv_sae_m3s_mv $&p3"
  echo "RESULT t_sae_mean_ps $&m4"
  echo "RESULT t_sae_sigma_ps $&sg4"
  echo "RESULT mc_nfail $&nfail"
  echo "RESULT nsamp $&nmc"
  echo "RESULT seed $&sd"
end
.endc
.end
