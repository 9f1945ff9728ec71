* xcheck_fig_snm -- second measurement of the bitcell's read SNM (issue 20): Seevinck's noise sources
* xcheck cells: bitcell
* xcheck budget: points=5000
* The read SNM by its definition, not by geometry: the largest DC noise voltage vn that, put in series with BOTH inverter
* inputs with the polarity that pushes the cell to flip, leaves the stored state standing (the side of the
* largest square in the butterfly lobe, Seevinck et al., JSSC 1987). benches/bitcell_butterfly.cir (the
* project's) forces the intact cell along 45-degree lines and takes the lobe's largest square from the
* curves' separation; nothing of its .control code is used here.
* Two extracted bitcells in read (WL = BL = BLB = VDD) each give one inverter of the loop with its
* access device: in XA the node QB is forced (a B source), Q is XA's inverter-1 output; in XB the node Q
* is forced, QB is XB's inverter-2 output. The loop is closed through the noise sources:
*   QB(XA) = QB(XB) - vn,   Q(XB) = Q(XA) + vn
* vn > 0 pushes the state Q = 0 towards a flip (inverter 2 sees a higher Q, inverter 1 a lower QB).
* A DC sweep follows the state it starts in (each point starts from the previous solution):
*   up from vn = -VDD/2 (only Q = 0 exists there): Q(XA) jumps above VDD/2 at vn = SNM of the lobe Q = 0;
*   down from vn = +VDD/2 (only Q = 1): Q(XA) falls below VDD/2 at vn = -SNM of the lobe Q = 1.
* Grid: step (V, -param); the figure is the middle of the grid interval holding the jump.
* Figures: read_snm_mv (the smaller lobe), lobe_q0_mv, lobe_q1_mv, njump (jumps seen: 2 = one per sweep).
VDD vdd 0 {vdd}
VSS vss 0 0
VWL wl 0 {vdd}
VBL bl 0 {vdd}
VBLB blb 0 {vdd}
VN nv 0 0
XA bl blb wl vdd vss bitcell
XB bl blb wl vdd vss bitcell
BA xa.qb 0 V=v(xb.qb)-v(nv)
BB xb.q 0 V=v(xa.q)+v(nv)
.control
let vh = vdd/2
let lo = -vdd/2
let hi = vdd/2 + step/2
let nj = 0
* sweep up: the lobe holding Q = 0
dc vn $&lo $&hi $&step
let qa = v(xa.q)
let vs = v(nv)
let n = length(qa)
let k = 1
let s0 = -1
while k < n
  if qa[k] > vh
    if qa[k-1] <= vh
      if s0 < 0
        let s0 = (vs[k] + vs[k-1])/2
      end
      let nj = nj + 1
    end
  end
  let k = k + 1
end
set ss0 = "$&s0"
set snj = "$&nj"
setplot const
destroy all
let nj = $snj
* sweep down: the lobe holding Q = 1
let lo2 = -vdd/2 - step/2
let st2 = -step
let hi2 = vdd/2
dc vn $&hi2 $&lo2 $&st2
let qa = v(xa.q)
let vs = v(nv)
let n = length(qa)
let k = 1
let s1 = 1
while k < n
  if qa[k] < vh
    if qa[k-1] >= vh
      if s1 > 0
        let s1 = (vs[k] + vs[k-1])/2
      end
      let nj = nj + 1
    end
  end
  let k = k + 1
end
set ss1 = "$&s1"
set snj = "$&nj"
setplot const
destroy all
let l0 = 1000*$ss0
let l1 = -1000*$ss1
let rs = l0
if l1 < l0
  let rs = l1
end
echo "XC read_snm_mv $&rs"
echo "XC lobe_q0_mv $&l0"
echo "XC lobe_q1_mv $&l1"
echo "XC njump $snj"
.endc
.end
