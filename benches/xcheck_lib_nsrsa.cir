* xcheck_lib_nsrsa -- every entry of views/lib/nsrsa_<c>.lib held against a second, independent simulation (issue 20;
* nothing shared with benches/column_read_nldm.cir, benches/pin_caps.cir, benches/nsrsa_power.cir or flow/bench.tcl):
* the arc BL -> QB (cell_rise, rise_transition over the QB load) at the centre load cl_c and the largest load cl_x, the
* capacitance of RST, RSTB and BL, the static power held in reset (leakage_power when "RST & !RSTB", cell_leakage_power).
* Parameters from the Liberty file (tests/xcheck_liberty.tcl -params LIB): p_rst, p_rw, p_pw, p_wl (array16's protocol
*  checks: the amplifier's own read protocol), tr_c (the WL edge: the library states its BL slope as that of one 6T cell
*  reading a 60 fF bitline at the centre WL transition), cl_c / cl_x (index 2 and 3 of the bl_qb template: not index 1,
*  where the delay from BL 50 % is a few ps and even negative at ff, -14 ps: a ratio to it says nothing; at index 3 the
*  output's own load dominates, the part of the table the 90 mV reference shifted least).
* Arc: two copies (QB load cl_c, cl_x), each the extracted amplifier on a bitline of 60 fF (the library's stated
*  condition) with one extracted bitcell reading 0 (WL a ramp of tr_c/0.8 from an ideal source), the extracted
*  precharge, write driver (idle) and latch SA (SAE low). From the operating point in reset: release at p_rst, PCB rises
*  p_pw before WL rises at p_rst + p_rw, WL held p_wl; the delay is measured from BL 50 % falling (the library's
*  input_threshold_pct_fall) to QB 50 % rising, the transition QB 10-90 %. Then (WL low) the precharge alone restores BL
*  at p_rst + p_rw + 4.5 ns, the reset held off: QB must stay high (BL rising moves nothing: negative_unate, rise only).
* Pins and power: a third amplifier alone on ideal sources (its own supply VT3), held in reset with BL at VDD:
*  p_rst_uw over 0.5-2 ns (the operating point, settled); then one pin at a time, 100 ps ramps, the charge its source
*  gives over the ramp and 1.4 ns after, |Q| / VDD averaged over the two ramps: RST down/up at 3/4.5 ns, RSTB up/down at
*  6/7.5 ns, BL down/up at 9/10.5 ns (full rail, the amplifier in reset).
* Figures (XC name value; p = c or x): bl_t9050_<p> (BL 90 % -> 50 %, ps, information: the slope), d_blqb_<p>,
*  tr_blqb_<p> (ps),
*  bl_qb_neg_<p> (1 if BL falling raised QB), blrise_hold_<p> (1 if QB stayed high as the precharge alone restored BL),
*  ok_<p> (the read was right: QB passed 50 % within p_wl of WL 50 % and 90 % before the restore), c_rst_ff, c_rstb_ff, c_bl_ff (fF), p_rst_uw (uW).
* xcheck cells: bitcell precharge wdrv nsrsa latchsa
* xcheck budget: points=1000
.param rw={tr_c/0.8} rr=100p
.param tw={p_rst+p_rw} tb={p_rst+p_rw+4.5n} tend={p_rst+p_rw+6.5n}
.csparam tw={tw} tb={tb} tend={tend}
VT vt 0 {vdd}
VWL wl 0 PWL(0 0 {tw} 0 {tw+rw} {vdd} {tw+p_wl} {vdd} {tw+p_wl+rr} 0)
VPCB pcb 0 PWL(0 0 {tw-p_pw} 0 {tw-p_pw+rr} {vdd} {tb} {vdd} {tb+rr} 0)
VRST rst 0 PWL(0 {vdd} {p_rst} {vdd} {p_rst+rr} 0)
VRSTB rstb 0 PWL(0 0 {p_rst} 0 {p_rst+rr} {vdd})
.subckt xcarc wl pcb rst rstb qb bl vt cq=5f
XC bl blb wl vt 0 bitcell
CBL bl 0 60f
CBLB blb 0 60f
XP bl blb pcb vt precharge
XW bl blb 0 0 vt 0 wdrv
XL bl blb 0 q vt 0 latchsa
XS bl rst rstb qb vt 0 nsrsa
CQB qb 0 {cq}
.ends
XAC wl pcb rst rstb qbc blc vt xcarc cq={cl_c}
XAX wl pcb rst rstb qbx blx vt xcarc cq={cl_x}
.ic v(xac.xc.q.n0)=0 v(xac.xc.qb)={vdd} v(xax.xc.q.n0)=0 v(xax.xc.qb)={vdd}
* the amplifier alone on ideal sources
VT3 vt3 0 {vdd}
VR3 r3 0 PWL(0 {vdd} 3n {vdd} {3n+rr} 0 4.5n 0 {4.5n+rr} {vdd})
VB3 b3 0 PWL(0 0 6n 0 {6n+rr} {vdd} 7.5n {vdd} {7.5n+rr} 0)
VL3 l3 0 PWL(0 {vdd} 9n {vdd} {9n+rr} 0 10.5n 0 {10.5n+rr} {vdd})
XS3 l3 r3 b3 q3 vt3 0 nsrsa
.options klu method=gear reltol=1e-4
.control
save v(wl) v(blc) v(blx) v(qbc) v(qbx) i(vt3) i(vr3) i(vb3) i(vl3)
tran 20p $&tend 0 1n
let vh = vdd/2
let v10 = 0.1*vdd
let v90 = 0.9*vdd
meas tran w50 when v(wl)=$&vh rise=1
let tacc = w50 + p_wl
let tb1 = tb - 20e-12
let tb2 = tend - 20e-12
foreach ps c x
  meas tran bmn min v(bl{$ps}) from=$&tw to=$&tacc
  meas tran qmx max v(qb{$ps}) from=$&tw to=$&tacc
  meas tran qmx2 max v(qb{$ps}) from=$&tw to=$&tb1
  if bmn lt vh
    meas tran b90 when v(bl{$ps})=$&v90 fall=1 td=$&tw
    meas tran b50 when v(bl{$ps})=$&vh fall=1 td=$&tw
    let x = 1e12*(b50 - b90)
    echo "XC bl_t9050_{$ps} $&x"
  else
    let qmx = 0
  end
  if qmx gt vh
    meas tran q50 when v(qb{$ps})=$&vh rise=1 td=$&tw
    let x = 1e12*(q50 - b50)
    echo "XC d_blqb_{$ps} $&x"
    if qmx2 gt v90
      meas tran q10 when v(qb{$ps})=$&v10 rise=1 td=$&tw
      meas tran q90 when v(qb{$ps})=$&v90 rise=1 td=$&tw
      let x = 1e12*(q90 - q10)
      echo "XC tr_blqb_{$ps} $&x"
    end
    echo "XC bl_qb_neg_{$ps} 1"
    let x = qmx2 gt v90
    echo "XC ok_{$ps} $&x"
  else
    echo "XC bl_qb_neg_{$ps} 0"
    echo "XC ok_{$ps} 0"
  end
  meas tran qmn min v(qb{$ps}) from=$&tb1 to=$&tb2
  let x = qmn gt v90
  echo "XC blrise_hold_{$ps} $&x"
end
meas tran qr integ i(vt3) from=0.5e-9 to=2e-9
let x = 1e6*(-vdd*qr/1.5e-9)
echo "XC p_rst_uw $&x"
let w = 1.45e-9
let k = 0
foreach nm rst rstb bl
  if k eq 0
    set src = "vr3"
    let t1 = 3e-9 - 50e-12
  end
  if k eq 1
    set src = "vb3"
    let t1 = 6e-9 - 50e-12
  end
  if k eq 2
    set src = "vl3"
    let t1 = 9e-9 - 50e-12
  end
  let t1b = t1 + w
  let t2 = t1 + 1.5e-9
  let t2b = t2 + w
  meas tran qa integ i($src) from=$&t1 to=$&t1b
  meas tran qb integ i($src) from=$&t2 to=$&t2b
  let x = 1e15*(abs(qa) + abs(qb))/(2*vdd)
  echo "XC c_{$nm}_ff $&x"
  let k = k + 1
end
let n = length(time)
echo "XC n_points $&n"
.endc
.end
