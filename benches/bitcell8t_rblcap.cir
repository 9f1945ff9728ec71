* bitcell8t_rblcap -- capacitance one 8T cell adds to its read bitline (RBL) and to BL, at the corner,
* budget: points=100 iterations=100 (per analysis, flow/ngspice.tcl: 4x the most seen, 1 points and 20 iterations)
* RWL = WL = 0, and the lumped loads of the 8T column bench (benches/column8t_threshold.cir):
*   cbl  = (p_ncell - 2) x c_rbl  (F: the RBL load beside the bench's two real cells)
*   cblw = (p_ncell - 2) x c_bl   (F: the BL/BLB load of the write path)
*   crb_bl, crb_blb = (p_ncell - 2) x the part of c_rbl that couples to BL / BLB (the bench puts
*   these between RBL and BL / BLB: a write swings them while RBL floats)
* Run on the EXTRACTED cell (build/bitcell8t/bitcell8t_pex.spice: its own wiring from Magic, the
* read device's junction and overlap from the kit's model), as bitcell_blcap does for the 6T BL.
* There is no 8T tile: what a tile adds between cells is not counted (the cell's RBL runs its full
* height on metal3, so its own wire is in its extraction).
* Method: small-signal C = Im(I)/(2 pi f) at RBL = BL = BLB = VDD (where they sit while the NSR-SA
* senses), a cell storing 1 and one storing 0 on the BL side (.nodeset); the figure is the larger.
* The couplings: AC on BL (or BLB) alone, the current into RBL's source.
* Figures: c_rbl1_ff, c_rbl0_ff, c_rbl_ff (max), c_bl_ff, c_rbl_bl_ff, c_rbl_blb_ff, cbl, cblw,
*   crb_bl, crb_blb (F); i_read_ua, icell (A): the read port's current (RWL and RBL at VDD, the cell holding
*   0 on the BL side), the rate the column bench discharges RBL at.
.include setup.inc
VDD vdd 0 {vdd}
VSS vss 0 0
VWL wl 0 0
VRWL rwl 0 0
* set R: AC on RBL (cells storing 1 / 0)
VR1 r1 0 DC {vdd} AC 1
VR0 r0 0 DC {vdd} AC 1
VB1 b1 0 {vdd}
VB0 b0 0 {vdd}
VBB1 bb1 0 {vdd}
VBB0 bb0 0 {vdd}
XR1 b1 bb1 wl r1 rwl vdd vss bitcell8t
XR0 b0 bb0 wl r0 rwl vdd vss bitcell8t
* set B: AC on BL (cells storing 1 / 0), current into RBL's source = the coupling; BL's own C
VR1b r1b 0 {vdd}
VR0b r0b 0 {vdd}
VB1b b1b 0 DC {vdd} AC 1
VB0b b0b 0 DC {vdd} AC 1
XB1 b1b bb1 wl r1b rwl vdd vss bitcell8t
XB0 b0b bb0 wl r0b rwl vdd vss bitcell8t
* set C: AC on BLB
VR1c r1c 0 {vdd}
VR0c r0c 0 {vdd}
VBB1c bb1c 0 DC {vdd} AC 1
VBB0c bb0c 0 DC {vdd} AC 1
XC1 b1 bb1c wl r1c rwl vdd vss bitcell8t
XC0 b0 bb0c wl r0c rwl vdd vss bitcell8t
* set D: the read current
VRD rd 0 {vdd}
XD b1 bb1 wl rd vdd vdd vss bitcell8t
.nodeset v(xd.q)=0 v(xd.qb)={vdd}
.nodeset v(xr1.q)={vdd} v(xr1.qb)=0 v(xr0.q)=0 v(xr0.qb)={vdd} v(xb1.q)={vdd} v(xb1.qb)=0 v(xb0.q)=0 v(xb0.qb)={vdd}
+ v(xc1.q)={vdd} v(xc1.qb)=0 v(xc0.q)=0 v(xc0.qb)={vdd}
.control
op
rusage totiter traniter tranpoints
let ird = -i(vrd)
let irdu = 1e6*ird
echo "RESULT i_read_ua $&irdu"
echo "RESULT icell $&ird"
let q1 = v(xr1.q)
let q0 = v(xr0.q)
set q1v = "$&q1"
set q0v = "$&q0"
ac lin 1 1e6 1e6
rusage totiter traniter tranpoints
let k = 1e15/(2*pi*1e6)
let c1 = k*abs(imag(i(vr1)))
let c0 = k*abs(imag(i(vr0)))
let c = c1
if c0 > c1
  let c = c0
end
let w1 = k*abs(imag(i(vb1b)))
let w0 = k*abs(imag(i(vb0b)))
let cw = w1
if w0 > w1
  let cw = w0
end
let x1 = k*abs(imag(i(vr1b)))
let x0 = k*abs(imag(i(vr0b)))
let cx = x1
if x0 > x1
  let cx = x0
end
let y1 = k*abs(imag(i(vr1c)))
let y0 = k*abs(imag(i(vr0c)))
let cy = y1
if y0 > y1
  let cy = y0
end
let n = p_ncell - 2
let cbl = 1e-15*c*n
let cblw = 1e-15*cw*n
let crb1 = 1e-15*cx*n
let crb2 = 1e-15*cy*n
echo "RESULT c_rbl1_ff $&c1"
echo "RESULT c_rbl0_ff $&c0"
echo "RESULT c_rbl_ff $&c"
echo "RESULT c_bl_ff $&cw"
echo "RESULT c_rbl_bl_ff $&cx"
echo "RESULT c_rbl_blb_ff $&cy"
echo "RESULT cbl $&cbl"
echo "RESULT cblw $&cblw"
echo "RESULT crb_bl $&crb1"
echo "RESULT crb_blb $&crb2"
echo "RESULT q1_v $q1v"
echo "RESULT q0_v $q0v"
.endc
.end
