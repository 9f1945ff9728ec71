* column_leak -- static supply current of the array16 leaf cells with the array idle (WL, WE, SAE low,
* budget: points=100 iterations=4900 (per analysis, flow/ngspice.tcl: 4x the most seen, 1 points and 1210 iterations)
* precharge on, D low), cells holding data, in two states of the NSR-SA: reset (RST high, RSTB low)
* and released (RST low, RSTB high). Operating points (.op), one per state (alterparam + reset).
* Each leaf cell on its own supply, so that flow/liberty.tcl can scale to the tile
* (16 columns: nsrsa, precharge, wdrv; 8 latch SAs; 256 bitcells):
*  VDDS nsrsa | VDDP precharge (it also feeds the bitline leakage: XLK = the 15 other cells of the
*  tile's column, off access devices to a storage node at 0 V: the worst data) | VDDW wdrv |
*  VDDL latchsa | VDDC one bitcell (holds 0 on the BL side, .nodeset; BL/BLB at VDD through the precharge).
* The released state is the settled one (the NSR-SA's floating nodes A and B resolved by leakage);
* just after release the inverters sit near mid-rail as in reset (the reset figure).
* Figures (uW, VDD x current): p_<cell>_<state>_uw, cell = sa pc wd ls cell, state = rst rel.
.include setup.inc
.param srst=1
VRST rst 0 {srst*vdd}
VRSTB rstb 0 {(1-srst)*vdd}
VDDS vdds 0 {vdd}
VDDP vddp 0 {vdd}
VDDW vddw 0 {vdd}
VDDL vddl 0 {vdd}
VDDC vddc 0 {vdd}
VSS vss 0 0
VPCB pcb 0 0
VWE we 0 0
VD d 0 0
VWL wl 0 0
VSAE sae 0 0
XC   bl blb wl vddc vss bitcell
XLK  bl 0 vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 m=15
XPC  bl blb pcb vddp precharge
XWD  bl blb d we vddw vss wdrv
XSA  bl rst rstb qb vdds vss nsrsa
XLS  bl blb sae q vddl vss latchsa
.nodeset v(xc.q)=0 v(xc.qb)={vdd}
.control
let sv = vector(2)
let sv[0] = 1
let sv[1] = 0
let k = 0
while k < 2
  let s = sv[k]
  alterparam srst = $&s
  reset
  stop after $obra_points
  op
  rusage totiter traniter tranpoints
  if k = 0
    set st = rst
  else
    set st = rel
  end
  let p1 = -1e6*vdd0*vdds#branch
  let p2 = -1e6*vdd0*vddp#branch
  let p3 = -1e6*vdd0*vddw#branch
  let p4 = -1e6*vdd0*vddl#branch
  let p5 = -1e6*vdd0*vddc#branch
  let qbv = v(qb)
  echo "RESULT p_sa_{$st}_uw $&p1"
  echo "RESULT p_pc_{$st}_uw $&p2"
  echo "RESULT p_wd_{$st}_uw $&p3"
  echo "RESULT p_ls_{$st}_uw $&p4"
  echo "RESULT p_cell_{$st}_uw $&p5"
  echo "RESULT qb_{$st}_v $&qbv"
  let k = k + 1
end
.endc
.end
