* xcheck_8t_col -- second measurement of the 8T column's nominal rows (issue 20)
* xcheck cells: bitcell8t rblpre precharge wdrv nsrsa
* xcheck budget: points=4400
* Rows held: 8t_threshold (thr_r_mv), 8t_threshold_write (thr_w_mv), 8t_wl_to_qb (t_wl_qb_ps),
* 8t_step_margin (step_margin_ps), 8t_noflip / 8t_noflip_margin (spec/table.tcl; the project measures them
* with benches/column8t_threshold.cir, a 100 ps current packet on RBL). This deck shares no code with it:
* the discharge here is a REAL extracted 8T cell's full-swing read on RBL, bisected on the RWL width.
* The column, every part extracted (flow/xcheck.tcl -net post):
*   X0   the 8T cell that is written and read (bitcell8t: read stack RBL - RWL - RN - QB - VSS)
*   XL   the other 127 cells of the 128-cell column: ONE extracted bitcell8t with m=127 (RWL and WL low):
*        the RBL load is the extracted cells' own (read-device junctions, metal3 RBL, couplings to BL/BLB)
*        and, with the data that turns their read stacks on, their real leakage into RBL
*   XRP  the RBL precharge (rblpre), XPC the 6T precharge and XWD the write driver on BL/BLB, XSA the NSR-SA
*        on RBL; PCB drives both precharges
* The load cells' data is set at the start of every transient (0-0.4 ns): an ideal switch (Ron 1 ohm,
* Roff 1e14 ohm, open for the rest of the transient) holds BL at fbl and BLB at VDD while their WL is high
* (fbl = VDD keeps the data of the .ic, fbl = 0 writes 0; BLB stays high for X0's write of 0 that follows).
*   nominal (no leakage, as the project's threshold rows): Q = 1 (QB = 0: read stack off)
*   noflip (the worst data, as the project's column8t_noflip): Q = 0 (QB = 1: RN at 0 V, RBL leaks)
* Protocol times (-param from the Makefile, the datasheet's column protocol; not read from flow/common.tcl):
*   p_rst reset held from the precharge start, p_rw RSTB rise to RWL rise, p_pw precharge off (PCB risen)
*   this long before RWL starts to rise, p_acc access window (QB past VDD/2 within p_acc of RWL 50 %),
*   p_wl the read word-line pulse of a full read. Control edges 50 ps.
* One transient (reset asserted from t = 0):
*   0.5-3.35 ns write: WE high, X0's WL 0.6-3.2 ns, D = 0: X0 (stored 1) written to 0 (BLB high from the
*      switch, BL pulled to 0 V)
*   cycle A (tcA = 3.5 ns): precharge on and reset held p_rst, RSTB rises, RWL of X0 for a width wA:
*      the read after a full-swing write of the opposite data (8t_threshold_write)
*   cycle B: the same with the full p_wl pulse: a read of 0 (8t_wl_to_qb: RWL 50 % to QB at VDD/2)
*   cycle C: the same with a width wC: the read after a read of 0 (8t_threshold)
*   a cycle's precharge starts 0.2 ns after the previous access window ends
* Figure per cycle: the RBL discharge (RBL 10 ps before RWL rises minus RBL 30 ps after RWL has fallen) at
* the shortest flipping full-swing read, bisected on its width (wA and wC in the same transients, nfull
* halvings of 0.05 ns .. p_wl): the midpoint of the discharges of the last flipping and the last non-flipping
* width.
* noflip: cycle A again with the leaking load, bisected alone: thr_leak_mv (the project's no-flip margin adds
* a frozen 6-sigma offset and 1-sigma noise from nsrsa_noise: tests/xcheck_mc.tcl subtracts the offset).
* Step margin: the precharge-off instant (PCB starts to rise) minus NSR-SA node D at VDD/2, cycles A and C,
* the smaller.
* The read is the real one, at full swing, as long as the cell needs: at tt 185 ps, at ss 400 ps, where the
* project's packet lasts 150 ps. At ss the threshold grows with the read's duration (the 6T column, this
* family's benches, nominal, ss: the project's kind of packet 92.8 mV, a real 150 ps read 94.8 mV; same 12
* draws, MC: packet 93.2, 150 ps 95.0, 250 ps 99.0, full swing 110.6 mV), so a full-swing read at ss needs
* ~15 mV more than the packet gives; the 8T read stack (two devices in series, one gated by the cell's QB)
* cannot deliver the threshold in less than ~200 ps at ss even with RWL at 2.4 V (200 ps at RWL 1.88 V:
* 100.3 mV). The 8T loads agree (the project's 126 x c_rbl of the extracted cell, here 127 extracted cells).
* Parameters: nfull, tmax (largest internal step), p_*.
* Figures: thr_w_mv, thr_r_mv, thr_leak_mv (mV), width_w_ps, width_r_ps, width_leak_ps (the flipping widths),
*   t_wl_qb_ps, step_margin_ps, read0_ok (cycle B flips), write_ok (X0 holds the written 0 at cycle A),
*   load_ok (the load cells hold the data set: 1 nominal, 0 noflip), ntran, max_points (the most time points
*   of one transient, 1056 seen: the budget is 4x).

.param tcA=3.5n
.param trA={tcA+p_rst}
.param twA={trA+p_rw}
.param tcB={twA+25p+p_acc+0.2n}
.param trB={tcB+p_rst}
.param twB={trB+p_rw}
.param tcC={twB+25p+p_acc+0.2n}
.param trC={tcC+p_rst}
.param twC={trC+p_rw}
VDD vdd 0 {vdd}
VSS vss 0 0
VRST  rst  0 PWL(0 {vdd} {trA} {vdd} {trA+50p} 0 {tcB} 0 {tcB+50p} {vdd} {trB} {vdd} {trB+50p} 0
+ {tcC} 0 {tcC+50p} {vdd} {trC} {vdd} {trC+50p} 0)
VRSTB rstb 0 PWL(0 0 {trA} 0 {trA+50p} {vdd} {tcB} {vdd} {tcB+50p} 0 {trB} 0 {trB+50p} {vdd}
+ {tcC} {vdd} {tcC+50p} 0 {trC} 0 {trC+50p} {vdd})
VPCB  pcb  0 PWL(0 {vdd} {tcA-50p} {vdd} {tcA} 0 {twA-p_pw-50p} 0 {twA-p_pw} {vdd}
+ {tcB-50p} {vdd} {tcB} 0 {twB-p_pw-50p} 0 {twB-p_pw} {vdd} {tcC-50p} {vdd} {tcC} 0 {twC-p_pw-50p} 0 {twC-p_pw} {vdd})
VWE   we   0 PWL(0 0 0.5n 0 0.55n {vdd} 3.3n {vdd} 3.35n 0)
VD    d    0 0
VWL0  wl0  0 PWL(0 0 0.6n 0 0.65n {vdd} 3.15n {vdd} 3.2n 0)
VRWL  rwl0 0 PWL(0 0 1n 0)
* the load cells' data: their WL high 0.05-0.3 ns while the switch holds BL/BLB
VLWL  lwl  0 PWL(0 0 0.05n 0 0.1n {vdd} 0.25n {vdd} 0.3n 0)
VSWC  swc  0 PWL(0 {vdd} 0.35n {vdd} 0.4n 0)
VFB   fbl  0 {vdd}
VFBB  fblb 0 {vdd}
SB  bl  fbl  swc 0 swid
SBB blb fblb swc 0 swid
.model swid sw vt=0.6 vh=0.1 ron=1 roff=1e14
X0  bl blb wl0 rbl rwl0 vdd vss bitcell8t
XL  bl blb lwl rbl 0    vdd vss bitcell8t m=127
XRP rbl pcb vdd rblpre
XPC bl blb pcb vdd precharge
XWD bl blb d we vdd vss wdrv
XSA rbl rst rstb qb vdd vss nsrsa
.ic v(x0.q)={vdd} v(x0.qb)=0 v(xl.q)={vdd} v(xl.qb)=0

.control
let ted = 50e-12
let tcA = 3.5e-9
let trA = tcA + p_rst
let twA = trA + p_rw
let tcB = twA + ted/2 + p_acc + 0.2e-9
let trB = tcB + p_rst
let twB = trB + p_rw
let tcC = twB + ted/2 + p_acc + 0.2e-9
let trC = tcC + p_rst
let twC = trC + p_rw
let tqA = twA + ted/2 + p_acc
let tqB = twB + ted/2 + p_acc
let tqC = twC + ted/2 + p_acc
let tendA = tqA + 0.1e-9
let tend = tqC + 0.1e-9
let vh = vdd/2
let ntr = 0
let npmax = 0
* per phase (index ph - 1): thresholds of cycles A and C (mV; -1000 not found), the widths (s)
let thA = 0*vector(2) - 1000
let thC = 0*vector(2) - 1000
let xAv = 0*vector(2)
let xCv = 0*vector(2)
* phase 1: cycles A, B, C; full-swing reads of A and C, their widths bisected over 0.05 ns .. p_wl
* phase 2: cycle A alone, the load storing 0 (its read stacks on: the noflip case), as phase 1
let ph = 1
while ph < 3
  if ph = 2
    alter vfb dc = 0
  end
  let loA = ted
  let hiA = p_wl
  let nit = nfull
  let loC = loA
  let hiC = hiA
  let fA = 0
  let nA = 0
  let fC = 0
  let nC = 0
  let dloA = 0
  let dhiA = 0
  let dloC = 0
  let dhiC = 0
  let k = 0
  while k < nit
    let xA = (loA + hiA)/2
    let xC = (loC + hiC)/2
    let wA = xA
    let wC = xC
    let aA = vdd
    let aC = vdd
    let a1 = twA + ted
    let a2 = twA + wA
    let a3 = a2 + ted
    let b1 = twB + ted
    let b2 = twB + p_wl
    let b3 = b2 + ted
    let c1 = twC + ted
    let c2 = twC + wC
    let c3 = c2 + ted
    if ph = 2
      alter @vrwl[pwl] = [ 0 0 $&twA 0 $&a1 $&aA $&a2 $&aA $&a3 0 ]
      tran 10e-12 $&tendA 0 $&tmax
    else
      alter @vrwl[pwl] = [ 0 0 $&twA 0 $&a1 $&aA $&a2 $&aA $&a3 0 $&twB 0 $&b1 $&vdd $&b2 $&vdd $&b3 0 $&twC 0 $&c1 $&aC $&c2 $&aC $&c3 0 ]
      tran 10e-12 $&tend 0 $&tmax
    end
    let ntr = ntr + 1
    let npt = length(time)
    set npv = "$&npt"
    let tb0 = twA - 10e-12
    let tb1 = a3 + 30e-12
    meas tran m_ra0 find v(rbl) at=$&tb0
    meas tran m_ra1 find v(rbl) at=$&tb1
    meas tran m_qa max v(qb) from=$&twA to=$&tqA
    set dAv = "$&m_ra0 - $&m_ra1"
    set qAv = "$&m_qa"
    set dCv = "0"
    set qCv = "0"
    if ph < 2
      let tb0 = twC - 10e-12
      let tb1 = c3 + 30e-12
      meas tran m_rc0 find v(rbl) at=$&tb0
      meas tran m_rc1 find v(rbl) at=$&tb1
      meas tran m_qc max v(qb) from=$&twC to=$&tqC
      set dCv = "$&m_rc0 - $&m_rc1"
      set qCv = "$&m_qc"
    end
    if k = 0
      if ph = 1
*       once: the read of 0 (cycle B), the step against the precharge (A, C), the write, the load's data
        meas tran m_trw when v(rwl0)=$&vh rise=1 td=$&tcB
        meas tran m_tqb when v(qb)=$&vh rise=1 td=$&twB
        meas tran m_qmxb max v(qb) from=$&twB to=$&tqB
        meas tran m_tda when v(xsa.d)=$&vh rise=1 td=$&trA
        meas tran m_tdc when v(xsa.d)=$&vh rise=1 td=$&trC
        meas tran m_q0w find v(x0.q) at=$&tcA
        meas tran m_qlw find v(xl.q) at=$&tcA
        set twqv = "1e12*($&m_tqb - $&m_trw)"
        set qBv = "$&m_qmxb"
        set smAv = "1e12*($&twA - p_pw - $&ted - $&m_tda)"
        set smCv = "1e12*($&twC - p_pw - $&ted - $&m_tdc)"
        set q0wv = "$&m_q0w"
        set qlwv = "$&m_qlw"
      end
      if ph = 2
        meas tran m_qlw find v(xl.q) at=$&tcA
        set qlw3v = "$&m_qlw"
      end
    end
    setplot const
    destroy all
    if $npv > npmax
      let npmax = $npv
    end
    let dA = 1000*($dAv)
    let dC = 1000*($dCv)
    if $qAv > vh
      let hiA = xA
      let dhiA = dA
      let fA = 1
    else
      let loA = xA
      let dloA = dA
      let nA = 1
    end
    if $qCv > vh
      let hiC = xC
      let dhiC = dC
      let fC = 1
    else
      let loC = xC
      let dloC = dC
      let nC = 1
    end
    let k = k + 1
  end
* a cycle that never flipped or always flipped in the range is not measured (-1000)
  let i = ph - 1
  if fA*nA > 0
    let thA[i] = (dloA + dhiA)/2
    let xAv[i] = hiA
  end
  if fC*nC > 0
    let thC[i] = (dloC + dhiC)/2
    let xCv[i] = hiC
  end
  let ph = ph + 1
end
let twq = $twqv
let r0 = 0
if $qBv > vh
  let r0 = 1
end
let smA = $smAv
let smC = $smCv
let sm = smA
if smC < smA
  let sm = smC
end
let wok = 0
if $q0wv < vh
  let wok = 1
end
let lok = 0
if $qlwv > vh
  if $qlw3v < vh
    let lok = 1
  end
end
let v1 = thA[0]
let v2 = thC[0]
let v3 = thA[1]
let v4 = 1e12*xAv[0]
let v5 = 1e12*xCv[0]
let v6 = 1e12*xAv[1]
echo "XC thr_w_mv $&v1"
echo "XC thr_r_mv $&v2"
echo "XC thr_leak_mv $&v3"
echo "XC width_w_ps $&v4"
echo "XC width_r_ps $&v5"
echo "XC width_leak_ps $&v6"
echo "XC t_wl_qb_ps $&twq"
echo "XC step_margin_ps $&sm"
echo "XC read0_ok $&r0"
echo "XC write_ok $&wok"
echo "XC load_ok $&lok"
echo "XC ntran $&ntr"
echo "XC max_points $&npmax"
.endc
.end
