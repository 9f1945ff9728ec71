* nsrsa_nodes -- the amplifier's time budget node by node (issue 49): one read of a 0 as the column reads it.
* budget: points=6000 iterations=16000 (per analysis, flow/ngspice.tcl: set at first use, about 4x the run)
* The bitline floats behind the real precharge cell on the extracted load (cbl, clk: bitcell_blcap); the selected
* cell stores 0 on the BL side and discharges BL with its own read current for the whole word line; QB drives the
* next stage (an inverter of kit devices, e_wqn/e_wqp, L 0.13 um) and e_cq (obra::environ), as column_bounce loads it.
* One cycle of the column protocol (obra::protocol): precharge and reset from tc, reset released p_rst later (RSTB
* up), WL up p_rw after that, precharge off p_pw before WL. Ideal supplies: the supply network is column_bounce's.
* Figures (ps after WL 50 %; a node that never crosses gives no figure, and the deck fails):
*   t_a_ps   A falls back through its level at the reset release (inverter 1's trip, as reset set it)
*   t_x_ps   X rises through VDD/2       t_b_ps  B rises through VDD/2
*   t_y_ps   Y falls through VDD/2       t_qb_ps QB rises through VDD/2 (the WL-to-QB time of this read)
*   t_x10_ps X leaves its level at WL: rises through it + VDD/10
*   v_x_wl, v_y_wl, v_a_rel (V): X and Y at WL 50 %, A at the release
*   t_bl_ps  BL has fallen 100 mV below its value at WL (the cell's own time for the threshold's order)
* Node names are the amplifier's internal nets x1.a, x1.x, x1.b, x1.y (cells/nsrsa and the version-2 cells keep them).
.include setup.inc
.param tc=1n
.param tr={tc+p_rst}
.param tw={tr+p_rw}
.param tend={tw+p_acc+0.5n}
VDD vdd 0 {vdd}
VSS vss 0 0
VRST rst 0 PWL(0 {vdd} {tr} {vdd} {tr+50p} 0)
VRSTB rstb 0 PWL(0 0 {tr} 0 {tr+50p} {vdd})
VPCB pcb 0 PWL(0 0 {tw-p_pw-50p} 0 {tw-p_pw} {vdd})
VWE we 0 0
VD d 0 0
VWLR wlr 0 0
VWL0 wl0 0 PWL(0 0 {tw} 0 {tw+50p} {vdd} {tw+p_wl+0.2n} {vdd} {tw+p_wl+0.25n} 0)
* the lumped load of the other cells (they store 1 on the BL side: no leakage), as column_threshold's
CBL bl 0 {cbl - clk}
CBLB blb 0 {cbl}
XLK bl 0 lks vss sg13_lv_nmos w=0.30u l=0.13u ng=1
VLK lks 0 {vdd}
XR  bl blb wlr vdd vss bitcell
X0  bl blb wl0 vdd vss bitcell
XPC bl blb pcb vdd precharge
XWD bl blb d we vdd vss wdrv
X1  bl rst rstb qb vdd vss nsrsa
XQN qo qb vss vss sg13_lv_nmos w={e_wqn} l=0.13u ng=1
XQP qo qb vdd vdd sg13_lv_pmos w={e_wqp} l=0.13u ng=1
CQ qb vss {e_cq}
.ic v(xr.q)={vdd} v(xr.qb)=0 v(x0.q)=0 v(x0.qb)={vdd}
.control
let tc = 1e-9
let tr = tc + p_rst
let tw = tr + p_rw
let tend = tw + p_acc + 0.5e-9
let t50 = tw + 25e-12
let vh = vdd0/2
let v10 = vdd0/10
tran 5p $&tend
rusage totiter traniter tranpoints
meas tran var find v(x1.a) at=$&tr
meas tran vxw find v(x1.x) at=$&t50
meas tran vyw find v(x1.y) at=$&t50
meas tran vblw find v(bl) at=$&t50
let vbl1 = vblw - 0.1
meas tran ta when v(x1.a)=$&var fall=last td=$&t50 to=$&tend
meas tran tx when v(x1.x)=$&vh rise=1 td=$&t50
let vx10 = vxw + v10
meas tran tx10 when v(x1.x)=$&vx10 rise=1 td=$&t50
meas tran tb when v(x1.b)=$&vh rise=1 td=$&t50
meas tran ty when v(x1.y)=$&vh fall=1 td=$&t50
meas tran tq when v(qb)=$&vh rise=1 td=$&t50
meas tran tbl when v(bl)=$&vbl1 fall=1 td=$&t50
let r = 1e12*(ta - t50)
echo "RESULT t_a_ps $&r"
let r = 1e12*(tx10 - t50)
echo "RESULT t_x10_ps $&r"
let r = 1e12*(tx - t50)
echo "RESULT t_x_ps $&r"
let r = 1e12*(tb - t50)
echo "RESULT t_b_ps $&r"
let r = 1e12*(ty - t50)
echo "RESULT t_y_ps $&r"
let r = 1e12*(tq - t50)
echo "RESULT t_qb_ps $&r"
let r = 1e12*(tbl - t50)
echo "RESULT t_bl_ps $&r"
echo "RESULT v_x_wl $&vxw"
echo "RESULT v_y_wl $&vyw"
echo "RESULT v_a_rel $&var"
.endc
.end
