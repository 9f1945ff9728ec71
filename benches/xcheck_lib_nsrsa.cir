* xcheck_lib_nsrsa -- every entry of views/lib/nsrsa_<c>.lib held against a second, independent simulation (issue 20;
* nothing shared with benches/nsrsa_arc.cir, benches/pin_caps.cir, benches/nsrsa_power.cir or flow/bench.tcl):
* the arc BL -> QB (cell_rise, rise_transition over BL transition x QB load) at two points, the capacitance of RST,
* RSTB and BL, the static power held in reset (leakage_power when "RST & !RSTB", cell_leakage_power).
* Parameters from the Liberty files (tests/xcheck_liberty.tcl -params LIB): p_rst, p_rw (array16's protocol checks:
*  the amplifier's own read protocol), cl_c / cl_k (nsrsa.lib's load index 2 and 1: the centre and the corner point).
* Arc: two copies of the extracted amplifier, each on its bitline driven by a REAL driver, not a source: a kit
*  inverter (c: nMOS 1 um / pMOS 2 um, k: 4 um / 8 um) whose input rises in 50 ps p_rw after the reset
*  release, pulling BL from VDD to 0 through the amplifier's own BL load. The test reads the library's table at the BL
*  transition this edge MEASURED (bl_tin_<p>, 10-90 %) and at the QB load (cl_c, cl_k), and holds the delay from BL
*  50 % falling to QB 50 % rising and the QB 10-90 % rise time against it. Before the edge the inverter's pMOS holds
*  BL at VDD (the precharged bitline); the reset from 0 to p_rst, released in 100 ps.
*  Then BL rises back (the driver's input falls 2 ns later): the released amplifier flips back, QB falls (the
*  library's cell_fall / fall_transition: negative_unate both ways), from BL 50 % rising to QB 50 % falling.
* Pins and power: a third amplifier alone on ideal sources (its own supply VT3), held in reset with BL at VDD:
*  p_rst_uw over 0.5-2 ns (the operating point, settled); then one pin at a time, 100 ps ramps, the charge its source
*  gives over the ramp and 1.4 ns after, |Q| / VDD averaged over the two ramps: RST down/up at 3/4.5 ns, RSTB up/down at
*  6/7.5 ns, BL down/up at 9/10.5 ns (full rail, the amplifier in reset).
* Figures (XC name value; p = c or k): bl_tin_<p> (BL 10-90 %, ps), d_blqb_<p>, tr_blqb_<p> (ps),
*  bl_qb_neg_<p> (1 if BL falling raised QB), blrise_qbfall_<p> (1 if QB fell as BL rose back), bl_tinr_<p>,
*  d_blqbf_<p>, tf_blqbf_<p> (BL 10-90 % rise, BL 50 % rise -> QB 50 % fall, QB 90-10 %, ps),
*  ok_<p> (QB low before the edge, above 90 % after it), c_rst_ff, c_rstb_ff, c_bl_ff (fF), p_rst_uw (uW).
* xcheck cells: nsrsa
* xcheck budget: points=4000
.param rr=100p
.param tw={p_rst+p_rw} tb={p_rst+p_rw+2.5n} tend={p_rst+p_rw+4n}
.csparam tw={tw} tb={tb} tend={tend}
VT vt 0 {vdd}
VIN in 0 PWL(0 0 {tw} 0 {tw+50p} {vdd} {tb} {vdd} {tb+50p} 0)
VRST rst 0 PWL(0 {vdd} {p_rst} {vdd} {p_rst+rr} 0)
VRSTB rstb 0 PWL(0 0 {p_rst} 0 {p_rst+rr} {vdd})
XNC blc in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XPC blc in vt vt sg13_lv_pmos w=2u l=0.13u ng=1
XSC blc rst rstb qbc vt 0 nsrsa
CQC qbc 0 {cl_c}
XNK blk in 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
XPK blk in vt vt sg13_lv_pmos w=8u l=0.13u ng=1
XSK blk rst rstb qbk vt 0 nsrsa
CQK qbk 0 {cl_k}
* the amplifier alone on ideal sources
VT3 vt3 0 {vdd}
VR3 r3 0 PWL(0 {vdd} 3n {vdd} {3n+rr} 0 4.5n 0 {4.5n+rr} {vdd})
VB3 b3 0 PWL(0 0 6n 0 {6n+rr} {vdd} 7.5n {vdd} {7.5n+rr} 0)
VL3 l3 0 PWL(0 {vdd} 9n {vdd} {9n+rr} 0 10.5n 0 {10.5n+rr} {vdd})
XS3 l3 r3 b3 q3 vt3 0 nsrsa
* the trapezoidal method, whose rule the charge integrals below repeat
.options klu reltol=1e-4
.control
save v(in) v(blc) v(blk) v(qbc) v(qbk) i(vt3) i(vr3) i(vb3) i(vl3)
tran 10p $&tend 0 20p
let vh = vdd/2
let v10 = 0.1*vdd
let v90 = 0.9*vdd
let ta = tw - 0.1e-9
let tb1 = tb - 20e-12
let tb2 = tend - 20e-12
foreach ps c k
  meas tran qpre max v(qb{$ps}) from=0.5e-9 to=$&ta
  meas tran b90 when v(bl{$ps})=$&v90 fall=1 td=$&ta
  meas tran b10 when v(bl{$ps})=$&v10 fall=1 td=$&ta
  meas tran b50 when v(bl{$ps})=$&vh fall=1 td=$&ta
  let x = 1e12*(b10 - b90)
  echo "XC bl_tin_{$ps} $&x"
  meas tran qmx max v(qb{$ps}) from=$&ta to=$&tb1
  if qmx gt vh
    meas tran q50 when v(qb{$ps})=$&vh rise=1 td=$&ta
    meas tran q10 when v(qb{$ps})=$&v10 rise=1 td=$&ta
    meas tran q90 when v(qb{$ps})=$&v90 rise=1 td=$&ta
    let x = 1e12*(q50 - b50)
    echo "XC d_blqb_{$ps} $&x"
    let x = 1e12*(q90 - q10)
    echo "XC tr_blqb_{$ps} $&x"
    echo "XC bl_qb_neg_{$ps} 1"
  else
    echo "XC bl_qb_neg_{$ps} 0"
  end
  let x = (qpre lt v10) * (qmx gt v90)
  echo "XC ok_{$ps} $&x"
  * BL rising back (the driver's input falls at tb): the released amplifier flips back, QB falls
  let tr0 = tb - 20e-12
  meas tran qmn min v(qb{$ps}) from=$&tr0 to=$&tb2
  let x = qmn lt v10
  echo "XC blrise_qbfall_{$ps} $&x"
  if qmn lt v10
    meas tran r90 when v(bl{$ps})=$&v90 rise=1 td=$&tr0
    meas tran r10 when v(bl{$ps})=$&v10 rise=1 td=$&tr0
    meas tran r50 when v(bl{$ps})=$&vh rise=1 td=$&tr0
    meas tran f50 when v(qb{$ps})=$&vh fall=1 td=$&tr0
    meas tran f90 when v(qb{$ps})=$&v90 fall=1 td=$&tr0
    meas tran f10 when v(qb{$ps})=$&v10 fall=1 td=$&tr0
    let x = 1e12*(r90 - r10)
    echo "XC bl_tinr_{$ps} $&x"
    let x = 1e12*(f50 - r50)
    echo "XC d_blqbf_{$ps} $&x"
    let x = 1e12*(f10 - f90)
    echo "XC tf_blqbf_{$ps} $&x"
  end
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
