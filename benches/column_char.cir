* column_char -- Liberty characterisation of one column at its EXTRACTED bitline load, under the column
* budget: points=12000 iterations=30000 (per analysis, flow/ngspice.tcl: 4x the most seen, 2839 points and 7283 iterations)
* protocol (obra::protocol: p_rst, p_rw, p_pw, p_wl), for flow/liberty.tcl: the read arc WL -> QB (rise),
* QB's return low at the next reset RSTB -> QB (fall), the latch SA's SAE -> Q (rise) and Q's return low
* when the precharge restores BLB (PCB -> Q, fall), each over input transition x output load, and the
* dynamic energy of a read and of a write cycle.
* Column: 1 real bitcell XC (starts storing 0 on the BL side via .ic), CBLB = cbl (the extracted
*  load of a 128-cell bitline: -param cbl=@build/results_post/bitcell_blcap_<corner>.txt, the figure of
*  the spec bench column_threshold; no default: a run without it stops), XLK = the 127 off access devices
*  (as column_read), CBL = cbl less the 126 XLK junctions cbl already holds (-param clk=@ the same file), precharge, wdrv,
*  nsrsa on BL (QB load CQB = cl), latchsa on BL/BLB (its own supply VDDL, Q load CQ = cl).
* Why this column stands for every WL<i> -> QB<j> of array16: the tile's extraction is C-only (issue 12
*  item 6), so a cell's row and column change neither the WL waveform nor the bitline; the only
*  position-dependent figure is the bitline capacitance, and cbl is that of an inner column (BL7,
*  neighbours on both sides, flow/tile_blcap.tcl) over the full 128-cell bitline: the slowest position.
* Sequence in one transient (50 ps control edges unless swept; trin = swept 10-90 % input transition,
*  ramps trin/0.8; reset = RST high and RSTB low together):
*  C1 read 0: precharge and reset from 0 | release at p_rst | WL ramp (trin) starts p_rw later, held
*     p_wl | precharge off p_pw before WL | QB rises;  tqw after the WL start:
*  C2 read 0 again: precharge on, reset with RSTB falling in trin (QB falls: the RSTB -> QB arc) | the
*     same read; E_read is this cycle (precharge start to precharge start);  tqw after the WL start:
*  C3 write 1: precharge and reset on, D -> 1, precharge off 1.8 ns, WE 2.0-4.5 ns, WL 2.3-4.3 ns,
*     precharge on at 4.8 ns (reset held p_rst from there):
*  C4 read 1: release, WL, SAE rising in trin at WL 50 % + tsae (SAE 50 %: Q rises, the SAE -> Q arc),
*     SAE falls 0.1 ns after WL falls, the precharge starts 0.2 ns later with PCB falling in trin
*     (BLB restored: Q falls, the PCB -> Q arc).
* Grid: trin = tr_1..tr_3 = 20/100/300 ps, cl = cl_1..cl_3 = 1/5/20 fF (.csparam, as column_read_nldm), and one
*  more load cl_4 = 36 fF beyond the tables': the tile's own wiring on an output (up to 15 fF on Q<k>, which runs
*  up over the array: build/array16/tile_pins.txt) comes on top of the external load, and flow/liberty.tcl reads
*  each pin's table at external load + its wiring, interpolated over these four loads.
* Figures (i = transition index 1..3, j = load index 1..4):
*  tr_idx_<i>_ps, cl_idx_<j>_ff       the index values
*  d_<i>_<j>_ps,  tr_<i>_<j>_ps       C1: WL 50 % -> QB 50 % rising; QB 10-90 % rise time
*  df_<i>_<j>_ps, tf_<i>_<j>_ps       C2: RSTB 50 % falling -> QB 50 % falling; QB 90-10 % fall time
*  dq_<i>_<j>_ps, tq_<i>_<j>_ps       C4: SAE 50 % rising -> Q 50 % rising; Q 10-90 % rise time
*  dqf_<i>_<j>_ps, tqf_<i>_<j>_ps     C4: PCB 50 % falling -> Q 50 % falling; Q 90-10 % fall time
*  ok_<i>_<j>     1 if C1 and C2 read 0 (QB above 90 % before each reset), QB below 10 % after the
*                 reset, the write flipped the cell, C4 kept QB low and Q rose above 90 % and fell
*  char_ok        product of all ok_<i>_<j>
*  at the centre transition and the smallest load (i = 2, j = 1; a power tool adds the net's own C V^2):
*  p_reset_uw     column supply power (VDD, without the latch) in reset, settled: C4 2.2 to 0.2 ns before release
*  e_read_fj      integral of VDD x (I - I_reset) over C2 (precharge start to precharge start): the
*                 dynamic energy of one column read of a 0 (BL restore, reset, release, WL, QB flip)
*  e_write_fj     the same over C3 and C4 up to 2.2 ns before its release (write and the bitline restore)
*  e_strobe_fj    integral of VDDL x I over C4 from the WL start to the end: one latch-SA strobe and its reset
* step 5 ps, max step 20 ps (as column_read_nldm).
.include setup.inc
.param trin=100p
.param cl=5f
.param tqw=5n
.param tsae=0.5n
.csparam tr_1=20p
.csparam tr_2=100p
.csparam tr_3=300p
.csparam cl_1=1f
.csparam cl_2=5f
.csparam cl_3=20f
.csparam cl_4=36f
.csparam tsae=0.5n
.csparam tqw=5n
* times (s)
.param rr={trin/0.8}
.param tr0={p_rst}
.param tw0={tr0+p_rw}
.param tc1={tw0+tqw}
.param tr1={tc1+p_rst}
.param tw1={tr1+p_rw}
.param tc2={tw1+tqw}
.param tc3={tc2+4.8n}
.param tr3={tc3+p_rst}
.param tw3={tr3+p_rw}
.param tc4={tw3+p_wl+0.3n}
.param tend={tc4+3n}
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
VSS vss 0 0
VPCB pcb 0 PWL(0 0 {tw0-p_pw} 0 {tw0-p_pw+50p} {vdd} {tc1} {vdd} {tc1+50p} 0 {tw1-p_pw} 0 {tw1-p_pw+50p} {vdd}
+ {tc2} {vdd} {tc2+50p} 0 {tc2+1.8n} 0 {tc2+1.85n} {vdd} {tc3} {vdd} {tc3+50p} 0 {tw3-p_pw} 0 {tw3-p_pw+50p} {vdd}
+ {tc4} {vdd} {tc4+rr} 0)
VWE we 0 PWL(0 0 {tc2+2.0n} 0 {tc2+2.05n} {vdd} {tc2+4.5n} {vdd} {tc2+4.55n} 0)
VD d 0 PWL(0 0 {tc2+0.3n} 0 {tc2+0.35n} {vdd})
VWL wl 0 PWL(0 0 {tw0} 0 {tw0+rr} {vdd} {tw0+p_wl} {vdd} {tw0+p_wl+50p} 0
+ {tw1} 0 {tw1+rr} {vdd} {tw1+p_wl} {vdd} {tw1+p_wl+50p} 0
+ {tc2+2.3n} 0 {tc2+2.35n} {vdd} {tc2+4.3n} {vdd} {tc2+4.35n} 0
+ {tw3} 0 {tw3+rr} {vdd} {tw3+p_wl} {vdd} {tw3+p_wl+50p} 0)
VRST rst 0 PWL(0 {vdd} {tr0} {vdd} {tr0+50p} 0 {tc1} 0 {tc1+rr} {vdd} {tr1} {vdd} {tr1+50p} 0
+ {tc2} 0 {tc2+50p} {vdd} {tr3} {vdd} {tr3+50p} 0)
VRSTB rstb 0 PWL(0 0 {tr0} 0 {tr0+50p} {vdd} {tc1} {vdd} {tc1+rr} 0 {tr1} 0 {tr1+50p} {vdd}
+ {tc2} {vdd} {tc2+50p} 0 {tr3} 0 {tr3+50p} {vdd})
VSAE sae 0 PWL(0 0 {tw3+tsae} 0 {tw3+tsae+rr} {vdd} {tw3+p_wl+0.1n} {vdd} {tw3+p_wl+0.15n} 0)
XC   bl blb wl vdd vss bitcell
XLK  bl 0 vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 m=127
* the XLK device's junctions stand for 127 cells of which cbl holds 126 (bitcell_blcap: clk each)
CBL  bl 0 {cbl - (p_ncell - 2)*clk}
CBLB blb 0 {cbl}
XPC  bl blb pcb vdd precharge
XWD  bl blb d we vdd vss wdrv
XSA  bl rst rstb qb vdd vss nsrsa
XLS  bl blb sae q vddl vss latchsa
CQB  qb 0 {cl}
CQ   q 0 {cl}
.ic v(xc.q)=0 v(xc.qb)={vdd}
.control
let vh = vdd0/2
let v10 = 0.1*vdd0
let v90 = 0.9*vdd0
* the protocol times as vectors (the .param lines above)
let tr0 = p_rst
let tw0 = tr0 + p_rw
let tc1 = tw0 + tqw
let tr1 = tc1 + p_rst
let tw1 = tr1 + p_rw
let tc2 = tw1 + tqw
let tc3 = tc2 + 4.8e-9
let tr3 = tc3 + p_rst
let tw3 = tr3 + p_rw
let tc4 = tw3 + p_wl + 0.3e-9
let trs = vector(3)
let cls = vector(4)
let trs[0] = tr_1
let trs[1] = tr_2
let trs[2] = tr_3
let cls[0] = cl_1
let cls[1] = cl_2
let cls[2] = cl_3
let cls[3] = cl_4
let allok = 1
let ki = 0
while ki < 3
  let ii = ki + 1
  let trp = 1e12*trs[ki]
  set si = "$&ii"
  echo "RESULT tr_idx_{$si}_ps $&trp"
  let ki = ki + 1
end
let ki = 0
while ki < 4
  let ii = ki + 1
  set si = "$&ii"
  let clf = 1e15*cls[ki]
  echo "RESULT cl_idx_{$si}_ff $&clf"
  let ki = ki + 1
end
let ki = 0
while ki < 3
  let kj = 0
  while kj < 4
    let ii = ki + 1
    let jj = kj + 1
    set si = "$&ii"
    set sj = "$&jj"
    let trv = trs[ki]
    let clv = cls[kj]
    let tend = tc4 + 3e-9
    alterparam trin = $&trv
    alterparam cl = $&clv
    reset
    stop after $obra_points
    tran 5p $&tend 0 20p
    rusage totiter traniter tranpoints
    * C1: WL -> QB rise
    let ta = tw0 - 0.2e-9
    meas tran twl when v(wl)=$&vh rise=1 td=$&ta
    meas tran tqb when v(qb)=$&vh rise=1 td=$&ta
    meas tran tq10 when v(qb)=$&v10 rise=1 td=$&ta
    meas tran tq90 when v(qb)=$&v90 rise=1 td=$&ta
    * C2: RSTB fall -> QB fall (QB high before the reset)
    let tb = tc1 - 0.01e-9
    meas tran qbpre find v(qb) at=$&tb
    meas tran trb when v(rstb)=$&vh fall=1 td=$&tb
    meas tran tqf when v(qb)=$&vh fall=1 td=$&tb
    meas tran tf90 when v(qb)=$&v90 fall=1 td=$&tb
    meas tran tf10 when v(qb)=$&v10 fall=1 td=$&tb
    let tb = tr1 - 0.01e-9
    meas tran qbrst find v(qb) at=$&tb
    let tb = tc2 - 0.01e-9
    meas tran qbpre2 find v(qb) at=$&tb
    * C3: the write flipped the cell
    let tb = tc3 - 0.1e-9
    meas tran cq1 find v(xc.q) at=$&tb
    * C4: SAE -> Q rise, PCB fall -> Q fall, QB stays low
    let tb = tw3 - 0.2e-9
    meas tran qbmax4 max v(qb) from=$&tb to=$&tend
    meas tran tsa when v(sae)=$&vh rise=1 td=$&tb
    meas tran tql when v(q)=$&vh rise=1 td=$&tb
    meas tran tl10 when v(q)=$&v10 rise=1 td=$&tb
    meas tran tl90 when v(q)=$&v90 rise=1 td=$&tb
    let tb = tc4 - 0.01e-9
    meas tran qmax4 find v(q) at=$&tb
    meas tran tpc when v(pcb)=$&vh fall=1 td=$&tb
    meas tran tqlf when v(q)=$&vh fall=1 td=$&tb
    meas tran tlf90 when v(q)=$&v90 fall=1 td=$&tb
    meas tran tlf10 when v(q)=$&v10 fall=1 td=$&tb
    let tb = tend - 0.05e-9
    meas tran qend find v(q) at=$&tb
    * energies at the centre transition and the smallest load
    if ki = 1
      if kj = 0
        let ta = tr3 - 2.2e-9
        let tb = tr3 - 0.2e-9
        meas tran irst avg vdd#branch from=$&ta to=$&tb
        let prst = -vdd0*irst
        let pu = 1e6*prst
        echo "RESULT p_reset_uw $&pu"
        let pw = -vdd0*vdd#branch - prst
        let ta = tc1
        let tb = tc2
        meas tran er integ pw from=$&ta to=$&tb
        let ta = tc2
        let tb = tr3 - 2.2e-9
        meas tran ew integ pw from=$&ta to=$&tb
        let pl = -vdd0*vddl#branch
        let ta = tw3
        meas tran es integ pl from=$&ta to=$&tend
        let erf = 1e15*er
        let ewf = 1e15*ew
        let esf = 1e15*es
        echo "RESULT e_read_fj $&erf"
        echo "RESULT e_write_fj $&ewf"
        echo "RESULT e_strobe_fj $&esf"
      end
    end
    let dv = 1e12*(tqb - twl)
    let trr = 1e12*(tq90 - tq10)
    let dfv = 1e12*(tqf - trb)
    let tfv = 1e12*(tf10 - tf90)
    let dqv = 1e12*(tql - tsa)
    let tqv = 1e12*(tl90 - tl10)
    let dqfv = 1e12*(tqlf - tpc)
    let tqfv = 1e12*(tlf10 - tlf90)
    let okv = 1
    if qbpre lt v90
      let okv = 0
    end
    if qbpre2 lt v90
      let okv = 0
    end
    if qbrst gt v10
      let okv = 0
    end
    if cq1 lt vh
      let okv = 0
    end
    if qbmax4 gt vh
      let okv = 0
    end
    if qmax4 lt v90
      let okv = 0
    end
    if qend gt v10
      let okv = 0
    end
    set s1 = "$&dv"
    set s2 = "$&trr"
    set s3 = "$&dfv"
    set s4 = "$&tfv"
    set s5 = "$&dqv"
    set s6 = "$&tqv"
    set s7 = "$&dqfv"
    set s8 = "$&tqfv"
    set s9 = "$&okv"
    setplot const
    destroy all
    let allok = allok * $s9
    echo "RESULT d_{$si}_{$sj}_ps $s1"
    echo "RESULT tr_{$si}_{$sj}_ps $s2"
    echo "RESULT df_{$si}_{$sj}_ps $s3"
    echo "RESULT tf_{$si}_{$sj}_ps $s4"
    echo "RESULT dq_{$si}_{$sj}_ps $s5"
    echo "RESULT tq_{$si}_{$sj}_ps $s6"
    echo "RESULT dqf_{$si}_{$sj}_ps $s7"
    echo "RESULT tqf_{$si}_{$sj}_ps $s8"
    echo "RESULT ok_{$si}_{$sj} $s9"
    let kj = kj + 1
  end
  let ki = ki + 1
end
echo "RESULT char_ok $&allok"
.endc
.end
