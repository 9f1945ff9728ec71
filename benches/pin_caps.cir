* pin_caps -- input pin capacitance of the column's leaf cells, by charge: each pin is driven by an
* budget: points=1700 iterations=4200 (per analysis, flow/ngspice.tcl: 4x the most seen, 416 points and 1026 iterations)
* ideal ramp source (0 <-> VDD, 50 ps, starting at 1 ns) and C = |Q|/VDD, Q the charge the source
* delivers from 0.5 to 2.5 ns (the ramp and 1.45 ns of the settling of the nodes it couples to). Every other pin
* is held by an ideal source at its standby (reset/precharge) level; the bitlines at VDD (precharged).
*  WL    bitcell, storing 0 on BL, WL 0 -> VDD (a read opening)               c_wl_bitcell_ff
*  PCB   precharge, PCB 0 -> VDD (precharge off)                                c_pcb_precharge_ff
*  WE    wdrv with D = 0, WE 0 -> VDD (write enable)                            c_we_wdrv_ff
*  D     wdrv with WE = 0, D 0 -> VDD                                           c_d_wdrv_ff
*  RST   nsrsa in reset (RSTB = 0), RST VDD -> 0 (reset release)                c_rst_nsrsa_ff
*  RSTB  nsrsa in reset (RST = VDD), RSTB 0 -> VDD (reset release)              c_rstb_nsrsa_ff
*  SAE   latchsa, SAE 0 -> VDD (strobe)                                         c_sae_latchsa_ff
* bitline pins (inout), each on its own instance, the pin driven full rail VDD -> 0 in 50 ps at 1 ns and back at
* 2.5 ns (as a write driver swings it), C = the mean of |Q| / VDD over the two edges, each over 1.4-1.5 ns after
* it; the other bitline of the instance at VDD (the NSR-SA's BL: C1 onto node A, which the self-biased inverter pulls
* back slowly at ss, so its charge depends on the window: the read cycle's 1.5 ns here):
*  BL, BLB  bitcell storing 0 on BL, WL low                                   c_bl_bitcell_ff c_blb_bitcell_ff
*  BL, BLB  precharge off (PCB high: the bitlines float as in a read)         c_bl_precharge_ff c_blb_precharge_ff
*  BL, BLB  wdrv, WE = D = 0                                                  c_bl_wdrv_ff c_blb_wdrv_ff
*  BL       nsrsa in reset (RST = VDD, RSTB = 0: node A held mid-rail, C1 loads BL) c_bl_nsrsa_ff
*  BL, BLB  latchsa, SAE = 0                                                  c_bl_latchsa_ff c_blb_latchsa_ff
* These are per leaf-cell pin; flow/liberty.tcl gives an array port the sum over the leaf pins it
* connects (cells/array16/array16.spice) plus the tile's wiring on that net (build/array16/tile_pins.txt,
* flow/tile_pins.tcl: the top-level capacitors of the extracted tile).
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
* bitline pins: one source per measured pin, VDD -> 0 at 1 ns and back at 2.5 ns
VB1 b1 0 PWL(0 {vdd} 1n {vdd} {1n+trp} 0 2.5n 0 {2.5n+trp} {vdd})
XB1 b1 vh 0 vdd vss bitcell
.ic v(xb1.q)=0 v(xb1.qb)={vdd}
VB2 b2 0 PWL(0 {vdd} 1n {vdd} {1n+trp} 0 2.5n 0 {2.5n+trp} {vdd})
XB2 vh b2 0 vdd vss bitcell
.ic v(xb2.q)=0 v(xb2.qb)={vdd}
VB3 b3 0 PWL(0 {vdd} 1n {vdd} {1n+trp} 0 2.5n 0 {2.5n+trp} {vdd})
XB3 b3 vh vh vdd precharge
VB4 b4 0 PWL(0 {vdd} 1n {vdd} {1n+trp} 0 2.5n 0 {2.5n+trp} {vdd})
XB4 vh b4 vh vdd precharge
VB5 b5 0 PWL(0 {vdd} 1n {vdd} {1n+trp} 0 2.5n 0 {2.5n+trp} {vdd})
XB5 b5 vh 0 0 vdd vss wdrv
VB6 b6 0 PWL(0 {vdd} 1n {vdd} {1n+trp} 0 2.5n 0 {2.5n+trp} {vdd})
XB6 vh b6 0 0 vdd vss wdrv
VB7 b7 0 PWL(0 {vdd} 1n {vdd} {1n+trp} 0 2.5n 0 {2.5n+trp} {vdd})
XB7 b7 vh 0 qb7 vdd vss nsrsa
VB8 b8 0 PWL(0 {vdd} 1n {vdd} {1n+trp} 0 2.5n 0 {2.5n+trp} {vdd})
XB8 b8 vh 0 q8 vdd vss latchsa
VB9 b9 0 PWL(0 {vdd} 1n {vdd} {1n+trp} 0 2.5n 0 {2.5n+trp} {vdd})
XB9 vh b9 0 q9 vdd vss latchsa
.control
tran 2p 4n 0 10p
rusage totiter traniter tranpoints
foreach p wl pcb we d rst rstb sae
  meas tran q_$p integ i(v$p) from=0.5n to=2.5n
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
foreach k 1 2 3 4 5 6 7 8 9
  meas tran q_b$k integ i(vb$k) from=0.5n to=2.4n
  meas tran r_b$k integ i(vb$k) from=2.4n to=4n
end
let c1 = 1e15*(abs(q_b1) + abs(r_b1))/(2*vdd0)
let c2 = 1e15*(abs(q_b2) + abs(r_b2))/(2*vdd0)
let c3 = 1e15*(abs(q_b3) + abs(r_b3))/(2*vdd0)
let c4 = 1e15*(abs(q_b4) + abs(r_b4))/(2*vdd0)
let c5 = 1e15*(abs(q_b5) + abs(r_b5))/(2*vdd0)
let c6 = 1e15*(abs(q_b6) + abs(r_b6))/(2*vdd0)
let c7 = 1e15*(abs(q_b7) + abs(r_b7))/(2*vdd0)
let c8 = 1e15*(abs(q_b8) + abs(r_b8))/(2*vdd0)
let c9 = 1e15*(abs(q_b9) + abs(r_b9))/(2*vdd0)
echo "RESULT c_bl_bitcell_ff $&c1"
echo "RESULT c_blb_bitcell_ff $&c2"
echo "RESULT c_bl_precharge_ff $&c3"
echo "RESULT c_blb_precharge_ff $&c4"
echo "RESULT c_bl_wdrv_ff $&c5"
echo "RESULT c_blb_wdrv_ff $&c6"
echo "RESULT c_bl_nsrsa_ff $&c7"
echo "RESULT c_bl_latchsa_ff $&c8"
echo "RESULT c_blb_latchsa_ff $&c9"
.endc
.end
