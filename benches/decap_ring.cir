* decap_ring -- the decoupling the chip sets beside the macro (obra::environ e_cdec, e_rdec): its capacitance
* budget: points=100 iterations=400 (per analysis, flow/ngspice.tcl: an operating point and a 5-point AC sweep)
* and series resistance, from the kit's own decoupling cell. The chip is taken to ring the macro (55.0 x 109.96 um,
* views/lef/array16.lef SIZE) with one row of the kit's sg13g2_decap_8 cells (3.36 x 3.78 um, libs.ref/
* sg13g2_stdcell/lef; devices as in libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice: nmos W 0.84 um
* ng 2, pmos W 2.0 um ng 2, both L 1.0 um, gate on the opposite rail): a row of 3.78 um along the top and the
* bottom, 19 cells each (ceil((55.0 + 2 x 3.78) / 3.36)), and a column of one cell along each side, 29 cells each
* (floor(109.96 / 3.78)): n_ring = 96 cells.
* Capacitance: each device's gate capacitance in inversion from an AC run (the charge its gate takes per volt
* at 100 MHz-1 GHz, drain, source and body on the opposite rail at DC). Series resistance: the gate is a
* distributed RC line under a channel contacted at both ends, whose series resistance is R_ch / 12 (R_ch the
* channel's on-resistance at |Vgs| = VDD, |Vds| = 10 mV, an operating point); the two devices in parallel give
* Re(Z) = sum(R_i C_i^2) / (sum C_i)^2 while omega R C << 1 (R C is about 10 ps here). The compact model has no
* channel resistance in its AC admittance (quasi-static), hence the operating point.
* Figures: c_cell_ff, esr_cell_ohm (one cell), n_ring, c_ring_pf, esr_ring_ohm (the ring: n_ring cells in
* parallel; the wiring from the ring to the macro's pins left out).
.include setup.inc
.param n_ring=96
.csparam n_ring=96
* gate capacitance: gate driven (AC), channel and body at the opposite rail
VGN gn 0 dc {vdd} ac 1
XCN 0 gn 0 0 sg13_lv_nmos w=0.84u l=1.0u ng=2
VGP gp 0 dc 0 ac 1
VSP sp 0 {vdd}
XCP sp gp sp sp sg13_lv_pmos w=2.0u l=1.0u ng=2
* on-resistance: |Vds| = 10 mV, |Vgs| = VDD
VDN dn 0 0.01
VGN2 gn2 0 {vdd}
XRN dn gn2 0 0 sg13_lv_nmos w=0.84u l=1.0u ng=2
VSP2 sp2 0 {vdd}
VDP dp 0 {vdd-0.01}
XRP dp 0 sp2 sp2 sg13_lv_pmos w=2.0u l=1.0u ng=2
.control
* the on-resistances are kept in the const plot (made before any analysis), set by index
let rno = 0
let rpo = 0
op
rusage totiter traniter tranpoints
let rno[0] = 0.01/(-i(VDN))
let rpo[0] = 0.01/i(VDP)
ac lin 5 100e6 1e9
rusage totiter traniter tranpoints
let cn = imag(-i(VGN))/(2*pi*frequency)
let cp = imag(-i(VGP))/(2*pi*frequency)
let cn0 = mean(cn)
let cp0 = mean(cp)
let cc = cn0 + cp0
let esr = (rno/12*cn0*cn0 + rpo/12*cp0*cp0)/(cc*cc)
let cff = cc*1e15
let cring = n_ring*cc*1e12
let ering = esr/n_ring
echo "RESULT c_cell_ff $&cff"
echo "RESULT esr_cell_ohm $&esr"
echo "RESULT n_ring $&n_ring"
echo "RESULT c_ring_pf $&cring"
echo "RESULT esr_ring_ohm $&ering"
.endc
.end
