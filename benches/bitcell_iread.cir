* bitcell_iread -- read current of the 6T cell (cells/bitcell) and of the bench's weakest cell
* budget: points=100 iterations=100 (per analysis, flow/ngspice.tcl: 4x the most seen, 1 points and 7 iterations)
* (bitcell_wk of benches/column_strobe.cir, wk sigma of V_T on the access and the pull-down of the read path
* at once), to state how weak that cell is in sigmas of the read-current distribution.
* DC: BL = BLB = WL = VDD, the cell holds Q = 0 (nodeset), I_read = current out of BL.
* nmc > 0: that many fixed-seed samples of the plain cell with the _mismatch sections (setseed {seed}).
* Parameters (required): wk, nmc, seed.
* Figures: i_nom_ua, i_wk_ua (the weak cell, nominal devices otherwise), over MC: i_mean_ua,
*  i_sigma_ua, wk_sigmas = (i_mean - i_wk)/i_sigma (the weak cell's distance from the mean in sigmas).
.include setup.inc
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
VDD vdd 0 {vdd}
VBL bl 0 {vdd}
VBLB blb 0 {vdd}
VBL2 bl2 0 {vdd}
VBLB2 blb2 0 {vdd}
XC  bl blb vdd vdd 0 bitcell
XW  bl2 blb2 vdd vdd 0 bitcell_wk
.nodeset v(xc.q)=0 v(xc.qb)={vdd} v(xw.q)=0 v(xw.qb)={vdd}
.control
let ns = nmc
if ns < 1
  let ns = 1
end
let iv = vector(ns)
let sd = seed
setseed $&sd
if nmc > 0
  reset
  stop after $obra_points
end
let s = 0
while s < ns
  op
  rusage totiter traniter tranpoints
  let a = -1e6*i(vbl)
  let w = -1e6*i(vbl2)
  set av = "$&a"
  set wv = "$&w"
  destroy all
  let iv[s] = $av
  if s = 0
    if nmc = 0
      echo "RESULT i_nom_ua $av"
      echo "RESULT i_wk_ua $wv"
    end
  end
  let s = s + 1
  if nmc > 0
    reset
    stop after $obra_points
  end
end
if nmc > 1
  let m = mean(iv)
  let sq = 0
  let i = 0
  while i < nmc
    let sq = sq + (iv[i] - m)^2
    let i = i + 1
  end
  let sg = sqrt(sq/(nmc - 1))
  echo "RESULT i_mean_ua $&m"
  echo "RESULT i_sigma_ua $&sg"
  echo "RESULT nsamp $&nmc"
  echo "RESULT seed $&sd"
end
.endc
.end
