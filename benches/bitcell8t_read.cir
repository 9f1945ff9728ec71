* bitcell8t_read -- the 8T cell's read port: read current and the read-bitline leakage of 127
* budget: points=100 iterations=100 (per analysis, flow/ngspice.tcl: 4x the most seen, 1 points and 22 iterations)
* unselected cells, with the 6T read current beside it (one DC operating point).
*  X1   selected 8T cell storing 0 on the BL side (Q = 0, QB = VDD): RWL = VDD, RBL held at VDD;
*       i_read_ua = the current into RBL (through MR1 + MR2).
*  XU1  127 unselected cells (m=127), RWL = 0, RBL held at VDD, worst data: QB = VDD (MR2 on, so
*       MR1 alone holds the whole VDD across it): i_leak127_ua, the false discharge a read of 1
*       sees from its column. XU0: the same with QB = 0 (both read devices off): i_leak127_best_ua.
*  X6   the 6T cell read as in the column (WL = BL = VDD, Q = 0): i_read6t_ua (through MA1 + MN1).
*  BL = BLB = VDD and WL = 0 on the 8T cells (write port idle).
* Figures: i_read_ua, i_leak127_ua, i_leak127_best_ua, ratio (i_read / i_leak127), i_read6t_ua,
*  read_vs_6t (i_read / i_read6t).
.include setup.inc
VDD vdd 0 {vdd}
VSS vss 0 0
VBL bl 0 {vdd}
VBLB blb 0 {vdd}
VWL wl 0 0
VRWL rwl 0 {vdd}
VRBL rbl 0 {vdd}
X1 bl blb wl rbl rwl vdd vss bitcell8t
VRBLU rblu 0 {vdd}
XU1 bl blb wl rblu vss vdd vss bitcell8t m=127
VRBLB rblb 0 {vdd}
XU0 bl blb wl rblb vss vdd vss bitcell8t m=127
VBL6 bl6 0 {vdd}
VWL6 wl6 0 {vdd}
X6 bl6 blb wl6 vdd vss bitcell
.nodeset v(x1.q)=0 v(x1.qb)={vdd} v(xu1.q)=0 v(xu1.qb)={vdd} v(xu0.q)={vdd} v(xu0.qb)=0 v(x6.q)=0 v(x6.qb)={vdd}
.control
op
rusage totiter traniter tranpoints
* every cell must still hold the data it was given
let bad = 0
if v(x1.qb) < vdd0/2
  let bad = 1
end
if v(xu1.qb) < vdd0/2
  let bad = 1
end
if v(xu0.qb) > vdd0/2
  let bad = 1
end
if v(x6.qb) < vdd0/2
  let bad = 1
end
if bad > 0
  echo "error: a cell lost its data at the operating point"
end
let ird = -1e6*i(vrbl)
let ilk = -1e6*i(vrblu)
let ilk0 = -1e6*i(vrblb)
let ird6 = -1e6*i(vbl6)
let ratio = ird/ilk
let rel = ird/ird6
echo "RESULT i_read_ua $&ird"
echo "RESULT i_leak127_ua $&ilk"
echo "RESULT i_leak127_best_ua $&ilk0"
echo "RESULT ratio $&ratio"
echo "RESULT i_read6t_ua $&ird6"
echo "RESULT read_vs_6t $&rel"
.endc
.end
