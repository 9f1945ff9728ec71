* xcheck_fig_thr -- second measurement of the column's flip threshold, WL-to-QB and step margin (issue 20)
* xcheck cells: bitcell nsrsa precharge wdrv
* xcheck budget: points=9200
* Written apart from benches/column_threshold.cir (nothing of its .control code): a REAL extracted
* bitcell reading a 0 discharges the bitline, no charge packet. The column: one extracted bitcell read
* (X0), 127 extracted bitcells off (XOFF: one instance of the extracted cell with m=127, every element of
* it multiplied, exact for identical cells holding the same data: BL is one node in the C-only column,
* there is no wire resistance between cells, so the read cell's position does not matter: every
* position is the worst), the
* extracted precharge, write driver and NSR-SA; BL floats behind the precharge after it turns off.
* The off cells store 1 on the BL side (no leakage into BL, as the project's threshold rows).
* Protocol times: -param from the Makefile (p_rst, p_rw, p_pw, p_wl as the Liberty checks of
* views/lib/array16_<c>.lib state them, p_acc = the spec's WL-to-QB limit, spec/table.tcl row wl_to_qb);
* tests/xcheck_figures.tcl holds the values this run used against the Liberty and the spec.
* Sequence in one transient (D = 0, RST high / RSTB low from t = 0):
*   write: X0 starts holding 1 (BL side); WE and X0's WL high with the precharge off write it to 0
*     (BL driven to 0 V, a full-swing write of the cell read);
*   cycle A: precharge on from ta0 (reset held p_rst), RSTB up / RST down at ta0 + p_rst, WL up p_rw later,
*     the precharge off p_pw before WL; WL a short pulse (flat top wA, 50 ps edges): the read after a write;
*   cycle B: the same with the full p_wl pulse: a real read of 0 (WL-to-QB);
*   cycle C: as A with the short pulse wC: the read after a read of 0.
* A cycle FLIPS when QB passes VDD/2 within p_acc of WL 50 %. wA and wC are bisected together
* (nhalf halvings of 0..wmax): the figure is the BL drop the smallest flipping pulse leaves: BL 10 ps before
* WL rises minus BL 50 ps after WL is back at 0 (BL floating on the whole column, no cell on it).
* Figures: thr_w_mv (A), thr_r_mv (C), their bisection steps res_w_mv / res_r_mv (drop at the flipping
* minus the non-flipping width), wA_ps / wC_ps, t_wl_qb_ps (cycle B of the last transient, WL 50 % to QB
* 50 %; the WL a 50 ps ramp, QB unloaded), read0_ok (cycle B flipped), step_margin_ps (the precharge
* starts to turn off minus node D of the NSR-SA at VDD/2, the smaller of A and C), flip_hi / flip_lo
* (the bracket checked: the widest pulse flips, no pulse at all does not; 1 = as required).
* Like for like with column_threshold's read of 0 (its cycle B): the WL a 50 ps ramp, QB unloaded, the
* same protocol. What differs is the load: there the lumped bitcell_blcap load (126 x (cell + 0.161 fF of
* the tile's once-per-column routing), 146.7 fF at tt) plus two cells, here 128 extracted cells (BL total
* 167 fF with the amplifier at tt, about 20 fF less), and the discharge: a cell through its access device
* over the pulse (55-350 ps flat top, ff..ss), not a 100 ps packet. The tile's once-per-column routing
* (about 2.6 fF) is not in this column.
* Parameters (all -param, no default): full (1: cycles A, B, C; 0: cycle A alone, for thr_w_mv only),
*   nhalf, wmax (s), tstep (s, the transient's print step and largest internal step).
.param ta0=3n
.param ra={ta0+p_rst}
.param wa={ra+p_rw}
.param tb0={wa+p_acc+0.2n}
.param rb={tb0+p_rst}
.param wb={rb+p_rw}
.param tc0={wb+p_wl+0.1n}
.param rc={tc0+p_rst}
.param wc={rc+p_rw}
VDD vdd 0 {vdd}
VSS vss 0 0
VD d 0 0
VWE we 0 PWL(0 0 0.5n 0 0.55n {vdd} 2.5n {vdd} 2.55n 0)
* the precharge (PCB low = on): off for the write, then per cycle
VPCB pcb 0 PWL(0 0 0.3n 0 0.35n {vdd} {ta0} {vdd} {ta0+50p} 0 {wa-p_pw-50p} 0 {wa-p_pw} {vdd}
+ {tb0} {vdd} {tb0+50p} 0 {wb-p_pw-50p} 0 {wb-p_pw} {vdd}
+ {tc0} {vdd} {tc0+50p} 0 {wc-p_pw-50p} 0 {wc-p_pw} {vdd})
VRST rst 0 PWL(0 {vdd} {ra} {vdd} {ra+50p} 0 {tb0} 0 {tb0+50p} {vdd} {rb} {vdd} {rb+50p} 0
+ {tc0} 0 {tc0+50p} {vdd} {rc} {vdd} {rc+50p} 0)
VRSTB rstb 0 PWL(0 0 {ra} 0 {ra+50p} {vdd} {tb0} {vdd} {tb0+50p} 0 {rb} 0 {rb+50p} {vdd}
+ {tc0} {vdd} {tc0+50p} 0 {rc} 0 {rc+50p} {vdd})
* X0's word line: the write, then the three reads (the short pulses are set in .control)
VWL wl 0 PWL(0 0 0.6n 0 0.65n {vdd} 2.4n {vdd} 2.45n 0)
X0   bl blb wl vdd vss bitcell
XOFF bl blb vss vdd vss bitcell m=127
XPC  bl blb pcb vdd precharge
XWD  bl blb d we vdd vss wdrv
XSA  bl rst rstb qb vdd vss nsrsa
.ic v(x0.q)={vdd} v(x0.qb)=0 v(xoff.q)={vdd} v(xoff.qb)=0
.control
let vh = vdd/2
let pw = 50e-12
* the times, as vectors (the same as the .param lines)
let ta0 = 3e-9
let ra = ta0 + p_rst
let wa = ra + p_rw
let tb0 = wa + p_acc + 0.2e-9
let rb = tb0 + p_rst
let wb = rb + p_rw
let tc0 = wb + p_wl + 0.1e-9
let rc = tc0 + p_rst
let wc = rc + p_rw
let tend = wc + pw/2 + p_acc + 0.1e-9
if full = 0
  let tend = wa + pw/2 + p_acc + 0.1e-9
end
let eA = wa + pw/2 + p_acc
let eB = wb + pw/2 + p_acc
let eC = wc + pw/2 + p_acc
let bA0 = wa - 10e-12
let bC0 = wc - 10e-12
let loA = 0
let hiA = wmax
let loC = 0
let hiC = wmax
let dloA = 0
let dhiA = 0
let dloC = 0
let dhiC = 0
let fhi = 1
let flo = 1
* step -2: the widest pulse (must flip), step -1: no pulse (must not flip), then nhalf halvings
let k = -2
while k < nhalf
  if k = -2
    let tA = wmax
    let tC = wmax
  else
    if k = -1
      let tA = -1
      let tC = -1
    else
      let tA = (loA + hiA)/2
      let tC = (loC + hiC)/2
    end
  end
* a pulse of flat top t (t < 0: the word line stays low)
  let hA = vdd
  let hC = vdd
  if tA < 0
    let hA = 0
    let tA = 0
  end
  if tC < 0
    let hC = 0
    let tC = 0
  end
  let a1 = wa + pw
  let a2 = a1 + tA
  let a3 = a2 + pw
  let b1 = wb + pw
  let b2 = wb + p_wl
  let b3 = b2 + pw
  let c1 = wc + pw
  let c2 = c1 + tC
  let c3 = c2 + pw
  let w1 = 0.6e-9
  let w2 = 0.65e-9
  let w3 = 2.4e-9
  let w4 = 2.45e-9
  if full = 1
    alter @vwl[pwl] = [ 0 0 $&w1 0 $&w2 $&vdd $&w3 $&vdd $&w4 0 $&wa 0 $&a1 $&hA $&a2 $&hA $&a3 0 $&wb 0 $&b1 $&vdd $&b2 $&vdd $&b3 0 $&wc 0 $&c1 $&hC $&c2 $&hC $&c3 0 ]
  else
    alter @vwl[pwl] = [ 0 0 $&w1 0 $&w2 $&vdd $&w3 $&vdd $&w4 0 $&wa 0 $&a1 $&hA $&a2 $&hA $&a3 0 ]
  end
  tran $&tstep $&tend
  let aA = a3 + 50e-12
  let aC = c3 + 50e-12
  meas tran qA max v(qb) from=$&wa to=$&eA
  meas tran vA0 find v(bl) at=$&bA0
  meas tran vA1 find v(bl) at=$&aA
  set sqA = "$&qA"
  set sdA = "$&vA0"
  set seA = "$&vA1"
  set sqC = "$&qA"
  set sdC = "$&vA0"
  set seC = "$&vA1"
  if full = 1
    meas tran qC max v(qb) from=$&wc to=$&eC
    meas tran vC0 find v(bl) at=$&bC0
    meas tran vC1 find v(bl) at=$&aC
    meas tran mqb max v(qb) from=$&wb to=$&eB
    meas tran twl when v(wl)=$&vh rise=1 td=$&wb
    meas tran tqb when v(qb)=$&vh rise=1 td=$&wb
    set sqC = "$&qC"
    set sdC = "$&vC0"
    set seC = "$&vC1"
    let dwq = 1e12*(tqb - twl)
    set swq = "$&dwq"
    set sqB = "$&mqb"
  end
  if k = -2
    meas tran tdA when v(xsa.d)=$&vh rise=1 td=$&ra
    let smA = 1e12*(wa - p_pw - pw - tdA)
    set ssm = "$&smA"
    if full = 1
      meas tran tdC when v(xsa.d)=$&vh rise=1 td=$&rc
      let smC = 1e12*(wc - p_pw - pw - tdC)
      if smC < smA
        set ssm = "$&smC"
      end
    end
  end
  setplot const
  destroy all
  let fA = 0
  let fC = 0
  if $sqA > vh
    let fA = 1
  end
  if $sqC > vh
    let fC = 1
  end
  let dA = 1000*($sdA - $seA)
  let dC = 1000*($sdC - $seC)
  if k = -2
    let fhi = fA*fC
    let dhiA = dA
    let dhiC = dC
  end
  if k = -1
    let flo = (1 - fA)*(1 - fC)
    let dloA = dA
    let dloC = dC
  end
  if k >= 0
    if fA = 1
      let hiA = tA
      let dhiA = dA
    else
      let loA = tA
      let dloA = dA
    end
    if fC = 1
      let hiC = tC
      let dhiC = dC
    else
      let loC = tC
      let dloC = dC
    end
  end
  let k = k + 1
end
let rA = dhiA - dloA
let rC = dhiC - dloC
let wAp = 1e12*hiA
let wCp = 1e12*hiC
echo "XC thr_w_mv $&dhiA"
echo "XC res_w_mv $&rA"
echo "XC wA_ps $&wAp"
echo "XC flip_hi $&fhi"
echo "XC flip_lo $&flo"
echo "XC step_margin_ps $ssm"
if full = 1
  let r0 = 0
  if $sqB > vh
    let r0 = 1
  end
  echo "XC thr_r_mv $&dhiC"
  echo "XC res_r_mv $&rC"
  echo "XC wC_ps $&wCp"
  echo "XC t_wl_qb_ps $swq"
  echo "XC read0_ok $&r0"
end
.endc
.end
