* bitcell_ncurve -- N-curve of one bitcell in read condition (WL = BL = BLB = VDD) and write trip.
* budget: points=2700 iterations=6400 (per analysis, flow/ngspice.tcl: 4x the most seen, 661 points and 1592 iterations)
* N-curve: Vn forces Q (through Rn = 1 mohm) from 0 to VDD; Iin = current from Vn into Q.
*  A, B, C = 1st, 2nd, 3rd zero crossing of Iin (A = read-disturbed '0', B = metastable,
*  C = '1').  SVNM = V_B - V_A, SINM = max Iin on A..B, WTV = V_C - V_B,
*  WTI = -min Iin on B..C (reported positive: current needed to write).
* Write trip: Rn opened, cell starts at Q = 1 (.nodeset), WL = BLB = VDD, BL swept from VDD down;
*  wtrip_mv = BL voltage where V(Q) - V(QB) crosses 0 (the cell flips). Higher = easier write.
* Params: short=1 -> 2 mV/5 mV steps, short=0 -> 0.5 mV/1 mV.
* Output: RESULT svnm_mv sinm_ua wtv_mv wti_ua wtrip_mv; ncurve.txt (Vq, Iin) in the run folder.
.include setup.inc
VDD vdd 0 {vdd}
VSS vss 0 0
VWL wl 0 {vdd}
VBL bl 0 {vdd}
VBLB blb 0 {vdd}
X1 bl blb wl vdd vss bitcell
Vn n 0 0
Rn n x1.q 1e-3
.nodeset v(x1.q)={vdd} v(x1.qb)=0
.control
set wr_singlescale
set wr_vecnames
if short = 1
  let stn = 0.002
  let stw = 0.005
else
  let stn = 0.0005
  let stw = 0.001
end
let hi = vdd0 + stn/2
dc vn 0 $&hi $&stn
rusage totiter traniter tranpoints
let iin = -i(vn)
let vq = v(x1.q)
wrdata ncurve.txt iin
meas dc va when iin=0 cross=1
meas dc vb when iin=0 cross=2
meas dc vc when iin=0 cross=3
meas dc sinm max iin from=va to=vb
meas dc wtimin min iin from=vb to=vc
let svnm = 1000*(vb - va)
let wtv = 1000*(vc - vb)
let sinmu = 1e6*sinm
let wtiu = -1e6*wtimin
let vam = 1000*va
echo "RESULT svnm_mv $&svnm"
echo "RESULT sinm_ua $&sinmu"
echo "RESULT wtv_mv $&wtv"
echo "RESULT wti_ua $&wtiu"
echo "RESULT vread_mv $&vam"
* ---- write trip
alter rn 1e12
let lo = -stw/2
let nst = -stw
dc vbl $&vdd0 $&lo $&nst
rusage totiter traniter tranpoints
let dq = v(x1.q) - v(x1.qb)
meas dc vtrip when dq=0 cross=1
let wt = 1000*vtrip
let q0 = dq[0]
echo "q at start (should be > 0): $&q0"
echo "RESULT wtrip_mv $&wt"
.endc
.end
