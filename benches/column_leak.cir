* column_leak -- static supply current of the array16 leaf cells with the array idle (WL, WE, SAE low,
* budget: points=1100 iterations=2800 (per analysis, flow/ngspice.tcl: 4x the most seen, 271 points and 679 iterations)
* precharge on, D low), cells holding data, in two states of the NSR-SA: reset (RST high, RSTB low)
* and released (RST low, RSTB high): the reset state by an operating point (.op, the array as it idles
* between reads), the released state by a transient from it: RST falls and RSTB rises at 1 ns (50 ps
* edges), the amplifier leaves reset as it does before a read (the delayed RSTB lands the offset step) and,
* with BL held at VDD by the precharge and no word line, regenerates to QB low (no flip); the supply
* currents averaged over 40-50 ns, when every node has settled (an .op of the released state converged
* to the other, QB-high solution: its floating nodes A and B are set by the path into the state, not by DC).
* Each leaf cell on its own supply, so that flow/liberty.tcl can scale to the tile
* (16 columns: nsrsa, precharge, wdrv; 8 latch SAs; 256 bitcells):
*  VDDS nsrsa | VDDP precharge (it also feeds the bitline leakage: XLK = the 15 other cells of the
*  tile's column, off access devices to a storage node at 0 V: the worst data) | VDDW wdrv |
*  VDDL latchsa | VDDC one bitcell (holds 0 on the BL side, .nodeset; BL/BLB at VDD through the precharge).
* Figures (uW, VDD x current): p_<cell>_<state>_uw, cell = sa pc wd ls cell, state = rst rel;
*  qb_rst_v, qb_rel_v (QB in each state; released: at 50 ns), qb_rel_drift_mv (|QB(50 ns) - QB(40 ns)|:
*  the released state has settled when it is small).
.include setup.inc
VRST rst 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)
VRSTB rstb 0 PWL(0 0 1n 0 1.05n {vdd})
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
op
rusage totiter traniter tranpoints
let p1 = -1e6*vdd0*vdds#branch
let p2 = -1e6*vdd0*vddp#branch
let p3 = -1e6*vdd0*vddw#branch
let p4 = -1e6*vdd0*vddl#branch
let p5 = -1e6*vdd0*vddc#branch
let qbv = v(qb)
echo "RESULT p_sa_rst_uw $&p1"
echo "RESULT p_pc_rst_uw $&p2"
echo "RESULT p_wd_rst_uw $&p3"
echo "RESULT p_ls_rst_uw $&p4"
echo "RESULT p_cell_rst_uw $&p5"
echo "RESULT qb_rst_v $&qbv"
tran 10p 50n 0 200p
rusage totiter traniter tranpoints
meas tran i_vdds avg vdds#branch from=40n to=50n
meas tran i_vddp avg vddp#branch from=40n to=50n
meas tran i_vddw avg vddw#branch from=40n to=50n
meas tran i_vddl avg vddl#branch from=40n to=50n
meas tran i_vddc avg vddc#branch from=40n to=50n
meas tran qb40 find v(qb) at=40n
meas tran qb50 find v(qb) at=50n
let p1 = -1e6*vdd0*i_vdds
let p2 = -1e6*vdd0*i_vddp
let p3 = -1e6*vdd0*i_vddw
let p4 = -1e6*vdd0*i_vddl
let p5 = -1e6*vdd0*i_vddc
let dq = 1e3*abs(qb50 - qb40)
echo "RESULT p_sa_rel_uw $&p1"
echo "RESULT p_pc_rel_uw $&p2"
echo "RESULT p_wd_rel_uw $&p3"
echo "RESULT p_ls_rel_uw $&p4"
echo "RESULT p_cell_rel_uw $&p5"
echo "RESULT qb_rel_v $&qb50"
echo "RESULT qb_rel_drift_mv $&dq"
.endc
.end
