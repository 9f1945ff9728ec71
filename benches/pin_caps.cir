* pin_caps -- input pin capacitance of the column's leaf cells, by charge: each pin is driven by an
* budget: points=1700 iterations=4200 (per analysis, flow/ngspice.tcl: 4x the most seen, 416 points and 1026 iterations)
* ideal ramp source (0 <-> VDD, 50 ps, starting at 1 ns) and C = |Q|/VDD, Q the charge the source
* delivers from 0.5 to 4 ns (the ramp and the settling of the nodes it couples to). Every other pin
* is held by an ideal source at its standby (reset/precharge) level; the bitlines at VDD (precharged).
*  WL    bitcell, storing 0 on BL, WL 0 -> VDD (a read opening)               c_wl_bitcell_ff
*  PCB   precharge, PCB 0 -> VDD (precharge off)                                c_pcb_precharge_ff
*  WE    wdrv with D = 0, WE 0 -> VDD (write enable)                            c_we_wdrv_ff
*  D     wdrv with WE = 0, D 0 -> VDD                                           c_d_wdrv_ff
*  RST   nsrsa in reset (RSTB = 0), RST VDD -> 0 (reset release)                c_rst_nsrsa_ff
*  RSTB  nsrsa in reset (RST = VDD), RSTB 0 -> VDD (reset release)              c_rstb_nsrsa_ff
*  SAE   latchsa, SAE 0 -> VDD (strobe)                                         c_sae_latchsa_ff
* These are per leaf-cell pin; the array's pin capacitance is this times the number of leaf pins
* the array port connects (flow/liberty.tcl counts them in cells/array16/array16.spice), without
* the array's own wiring.
.include setup.inc
.param trp=50p
VDD vdd 0 {vdd}
VSS vss 0 0
VH  vh 0 {vdd}
* bitcell: WL
VWL wl 0 PWL(0 0 1n 0 {1n+trp} {vdd})
XBC vh vh wl vdd vss bitcell
.ic v(xbc.q)=0 v(xbc.qb)={vdd}
* precharge: PCB
VPCB pcb 0 PWL(0 0 1n 0 {1n+trp} {vdd})
XPC vh vh pcb vdd precharge
* wdrv: WE (D = 0), D (WE = 0)
VWE we 0 PWL(0 0 1n 0 {1n+trp} {vdd})
XWE vh vh 0 we vdd vss wdrv
VD d 0 PWL(0 0 1n 0 {1n+trp} {vdd})
XWD vh vh d 0 vdd vss wdrv
* nsrsa: RST (RSTB = 0), RSTB (RST = VDD)
VRST rst 0 PWL(0 {vdd} 1n {vdd} {1n+trp} 0)
XSR vh rst 0 qr vdd vss nsrsa
VRSTB rstb 0 PWL(0 0 1n 0 {1n+trp} {vdd})
XSB vh vh rstb qb vdd vss nsrsa
* latchsa: SAE
VSAE sae 0 PWL(0 0 1n 0 {1n+trp} {vdd})
XLS vh vh sae q vdd vss latchsa
.control
tran 2p 4n 0 10p
rusage totiter traniter tranpoints
foreach p wl pcb we d rst rstb sae
  meas tran q_$p integ i(v$p) from=0.5n to=4n
end
let cwl = 1e15*abs(q_wl)/vdd0
let cpcb = 1e15*abs(q_pcb)/vdd0
let cwe = 1e15*abs(q_we)/vdd0
let cd = 1e15*abs(q_d)/vdd0
let crst = 1e15*abs(q_rst)/vdd0
let crstb = 1e15*abs(q_rstb)/vdd0
let csae = 1e15*abs(q_sae)/vdd0
echo "RESULT c_wl_bitcell_ff $&cwl"
echo "RESULT c_pcb_precharge_ff $&cpcb"
echo "RESULT c_we_wdrv_ff $&cwe"
echo "RESULT c_d_wdrv_ff $&cd"
echo "RESULT c_rst_nsrsa_ff $&crst"
echo "RESULT c_rstb_nsrsa_ff $&crstb"
echo "RESULT c_sae_latchsa_ff $&csae"
.endc
.end
