* op_corners -- DC operating point of the NSR-SA held in reset (RST high, RSTB low):
* budget: points=100 iterations=140 (per analysis, flow/ngspice.tcl: 4x the most seen, 1 points and 34 iterations)
* the self-biased trip points of inverters 1 and 2 and the small-signal parameters of
* M1..M4 and M7 that analysis/hand.tcl uses (gm, gds, vth, cgg, id).
.include setup.inc
VDD vdd 0 {vdd}
VSS vss 0 0
VRST rst 0 {vdd}
VRSTB rstb 0 0
Vbl bl 0 {vdd}
X1 bl rst rstb qb vdd vss nsrsa
* bitcell read stack for the hand analysis: access (gate WL = VDD, drain BL = VDD)
* in series with the pull-down (gate = VDD); sizes from parameters wpg lpg wpd lpd.
.param wpg=0.2u lpg=0.13u wpd=0.4u lpd=0.13u
XPG vdd vdd q vss sg13_lv_nmos w={wpg} l={lpg} ng=1
XPD q vdd vss vss sg13_lv_nmos w={wpd} l={lpd} ng=1
.control
op
rusage totiter traniter tranpoints
let va = v(x1.a)
let vb = v(x1.b)
let iddua = -1e6*i(VDD)
echo "RESULT va $&va"
echo "RESULT vb $&vb"
echo "RESULT idd_ua $&iddua"
let iread = 1e6*@n.xpg.nsg13_lv_nmos[ids]
let vq = v(q)
echo "RESULT iread_ua $&iread"
echo "RESULT vq_read $&vq"
let iddsa = -1e6*i(VDD) - iread
echo "RESULT iddsa_ua $&iddsa"
let xm1_gm = @n.x1.xm1.nsg13_lv_nmos[gm]
echo "RESULT xm1.gm $&xm1_gm"
let xm1_gds = @n.x1.xm1.nsg13_lv_nmos[gds]
echo "RESULT xm1.gds $&xm1_gds"
let xm1_vth = @n.x1.xm1.nsg13_lv_nmos[vth]
echo "RESULT xm1.vth $&xm1_vth"
let xm1_cgg = @n.x1.xm1.nsg13_lv_nmos[cgg]
echo "RESULT xm1.cgg $&xm1_cgg"
let xm1_ids = @n.x1.xm1.nsg13_lv_nmos[ids]
echo "RESULT xm1.ids $&xm1_ids"
let xm3_gm = @n.x1.xm3.nsg13_lv_nmos[gm]
echo "RESULT xm3.gm $&xm3_gm"
let xm3_gds = @n.x1.xm3.nsg13_lv_nmos[gds]
echo "RESULT xm3.gds $&xm3_gds"
let xm3_vth = @n.x1.xm3.nsg13_lv_nmos[vth]
echo "RESULT xm3.vth $&xm3_vth"
let xm3_cgg = @n.x1.xm3.nsg13_lv_nmos[cgg]
echo "RESULT xm3.cgg $&xm3_cgg"
let xm3_ids = @n.x1.xm3.nsg13_lv_nmos[ids]
echo "RESULT xm3.ids $&xm3_ids"
let xm7_gm = @n.x1.xm7.nsg13_lv_nmos[gm]
echo "RESULT xm7.gm $&xm7_gm"
let xm7_gds = @n.x1.xm7.nsg13_lv_nmos[gds]
echo "RESULT xm7.gds $&xm7_gds"
let xm7_vth = @n.x1.xm7.nsg13_lv_nmos[vth]
echo "RESULT xm7.vth $&xm7_vth"
let xm7_cgg = @n.x1.xm7.nsg13_lv_nmos[cgg]
echo "RESULT xm7.cgg $&xm7_cgg"
let xm7_ids = @n.x1.xm7.nsg13_lv_nmos[ids]
echo "RESULT xm7.ids $&xm7_ids"
let xm2_gm = @n.x1.xm2.nsg13_lv_pmos[gm]
echo "RESULT xm2.gm $&xm2_gm"
let xm2_gds = @n.x1.xm2.nsg13_lv_pmos[gds]
echo "RESULT xm2.gds $&xm2_gds"
let xm2_vth = @n.x1.xm2.nsg13_lv_pmos[vth]
echo "RESULT xm2.vth $&xm2_vth"
let xm2_cgg = @n.x1.xm2.nsg13_lv_pmos[cgg]
echo "RESULT xm2.cgg $&xm2_cgg"
let xm2_ids = @n.x1.xm2.nsg13_lv_pmos[ids]
echo "RESULT xm2.ids $&xm2_ids"
let xm4_gm = @n.x1.xm4.nsg13_lv_pmos[gm]
echo "RESULT xm4.gm $&xm4_gm"
let xm4_gds = @n.x1.xm4.nsg13_lv_pmos[gds]
echo "RESULT xm4.gds $&xm4_gds"
let xm4_vth = @n.x1.xm4.nsg13_lv_pmos[vth]
echo "RESULT xm4.vth $&xm4_vth"
let xm4_cgg = @n.x1.xm4.nsg13_lv_pmos[cgg]
echo "RESULT xm4.cgg $&xm4_cgg"
let xm4_ids = @n.x1.xm4.nsg13_lv_pmos[ids]
echo "RESULT xm4.ids $&xm4_ids"
let xmr1_gm = @n.x1.xmr1.nsg13_lv_pmos[gm]
echo "RESULT xmr1.gm $&xmr1_gm"
let xmr1_gds = @n.x1.xmr1.nsg13_lv_pmos[gds]
echo "RESULT xmr1.gds $&xmr1_gds"
let xmr1_vth = @n.x1.xmr1.nsg13_lv_pmos[vth]
echo "RESULT xmr1.vth $&xmr1_vth"
let xmr1_cgg = @n.x1.xmr1.nsg13_lv_pmos[cgg]
echo "RESULT xmr1.cgg $&xmr1_cgg"
let xmr1_ids = @n.x1.xmr1.nsg13_lv_pmos[ids]
echo "RESULT xmr1.ids $&xmr1_ids"
let xmr2_gm = @n.x1.xmr2.nsg13_lv_nmos[gm]
echo "RESULT xmr2.gm $&xmr2_gm"
let xmr2_gds = @n.x1.xmr2.nsg13_lv_nmos[gds]
echo "RESULT xmr2.gds $&xmr2_gds"
let xmr2_vth = @n.x1.xmr2.nsg13_lv_nmos[vth]
echo "RESULT xmr2.vth $&xmr2_vth"
let xmr2_cgg = @n.x1.xmr2.nsg13_lv_nmos[cgg]
echo "RESULT xmr2.cgg $&xmr2_cgg"
let xmr2_ids = @n.x1.xmr2.nsg13_lv_nmos[ids]
echo "RESULT xmr2.ids $&xmr2_ids"
let xmr1n_gm = @n.x1.xmr1n.nsg13_lv_nmos[gm]
echo "RESULT xmr1n.gm $&xmr1n_gm"
let xmr1n_gds = @n.x1.xmr1n.nsg13_lv_nmos[gds]
echo "RESULT xmr1n.gds $&xmr1n_gds"
let xmr1n_vth = @n.x1.xmr1n.nsg13_lv_nmos[vth]
echo "RESULT xmr1n.vth $&xmr1n_vth"
let xmr1n_cgg = @n.x1.xmr1n.nsg13_lv_nmos[cgg]
echo "RESULT xmr1n.cgg $&xmr1n_cgg"
let xmr1n_ids = @n.x1.xmr1n.nsg13_lv_nmos[ids]
echo "RESULT xmr1n.ids $&xmr1n_ids"
let xmr2p_gm = @n.x1.xmr2p.nsg13_lv_pmos[gm]
echo "RESULT xmr2p.gm $&xmr2p_gm"
let xmr2p_gds = @n.x1.xmr2p.nsg13_lv_pmos[gds]
echo "RESULT xmr2p.gds $&xmr2p_gds"
let xmr2p_vth = @n.x1.xmr2p.nsg13_lv_pmos[vth]
echo "RESULT xmr2p.vth $&xmr2p_vth"
let xmr2p_cgg = @n.x1.xmr2p.nsg13_lv_pmos[cgg]
echo "RESULT xmr2p.cgg $&xmr2p_cgg"
let xmr2p_ids = @n.x1.xmr2p.nsg13_lv_pmos[ids]
echo "RESULT xmr2p.ids $&xmr2p_ids"
.endc
.end
