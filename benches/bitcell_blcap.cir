* bitcell_blcap -- capacitance one bitcell adds to its bitline (BL), at the corner, WL off, and the
* budget: points=100 iterations=100 (per analysis, flow/ngspice.tcl: 4x the most seen, 1 points and 5 iterations)
* lumped load of a column bench: cbl = (p_ncell - 2) x (c_cell + cwire) + cper.
* c_cell: measured here on the EXTRACTED bitcell (its own wiring, from Magic, and the access device's
* junction and overlap, from the kit's model); cwire: what the array's wiring adds per cell between cells,
* cper: the column's periphery routing, once (flow/tile_blcap.tcl -> build/array16/tile_bl.txt: the
* top-level capacitors of a bitcell block and of the extracted 16x16 tile; capacitors inside a cell are in
* its own extraction); cnb per cell and cnbper once couple to the neighbouring column's BLB.
* c_lk: the capacitance of one leakage device as the column benches draw it (XLK: the kit NMOS
* w 0.30 l 0.13, gate, source and bulk at 0 V, drain on BL at VDD): a bench that stands m off cells'
* leakage in for XLK lumps CBL = cbl - m clk, or the junctions of those cells count twice (they are in
* c_cell already: +32.6 fF for 126 cells at tt). The make rule writes build/results_post/bitcell_blcap_<corner>.txt.
* Method: small-signal C = Im(I)/(2 pi f) at BL = VDD (where the bitline sits while the NSR-SA
* senses), one cell storing 1 and one storing 0 on the BL side (.nodeset); the figure is the larger.
* Parameters: cwire, cnb (F per cell), cper, cnbper (F once; all 0 when not given: the bare cell).
* Figures: c_cell1_ff, c_cell0_ff, c_cell_ff (max), c_bl_ff (p_ncell x (c_cell + cwire) + cper),
*   cbl (F: (p_ncell - 2) x (c_cell + cwire) + cper, the lumped load of a column bench that draws two cells),
*   cnbl (F: (p_ncell - 2) x cnb + cnbper, the part of cbl that couples to the neighbouring BLB),
*   c_lk_ff, clk (F): one leakage device XLK; i_read_ua, icell (A): the extracted cell's read current
*   (WL, BL, BLB at VDD, holding 0 on the BL side), the rate the column benches discharge BL at.
.include setup.inc
VDD vdd 0 {vdd}
VSS vss 0 0
VWL wl 0 0
VBL1 bl1 0 DC {vdd} AC 1
VBL0 bl0 0 DC {vdd} AC 1
VBLB blb 0 {vdd}
XC1 bl1 blb wl vdd vss bitcell
XC0 bl0 blb wl vdd vss bitcell
VLK blk 0 DC {vdd} AC 1
* the read current of the extracted cell: WL, BL, BLB at VDD, the cell holding 0 on the BL side
VRD brd 0 {vdd}
XRD brd vdd vdd vdd vss bitcell
XLK blk 0 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
.nodeset v(xc1.q)={vdd} v(xc1.qb)=0 v(xc0.q)=0 v(xc0.qb)={vdd} v(xrd.q)=0 v(xrd.qb)={vdd}
.control
op
rusage totiter traniter tranpoints
let ird = -i(vrd)
let irdu = 1e6*ird
echo "RESULT i_read_ua $&irdu"
echo "RESULT icell $&ird"
let q1 = v(xc1.q)
let q0 = v(xc0.q)
set q1v = "$&q1"
set q0v = "$&q0"
ac lin 1 1e6 1e6
rusage totiter traniter tranpoints
let c1 = 1e15*abs(imag(i(vbl1)))/(2*pi*1e6)
let c0 = 1e15*abs(imag(i(vbl0)))/(2*pi*1e6)
let c = c1
if c0 > c1
  let c = c0
end
let cbl = (c + 1e15*cwire)*p_ncell + 1e15*cper
let clk = 1e15*abs(imag(i(vlk)))/(2*pi*1e6)
let clkf = 1e-15*clk
echo "RESULT c_lk_ff $&clk"
echo "RESULT clk $&clkf"
echo "RESULT c_cell1_ff $&c1"
echo "RESULT c_cell0_ff $&c0"
echo "RESULT c_cell_ff $&c"
echo "RESULT c_bl_ff $&cbl"
* cbl: the lumped load of a column bench that draws two cells itself (farad)
let cbl2 = (1e-15*c + cwire)*(p_ncell - 2) + cper
let cnbl = cnb*(p_ncell - 2) + cnbper
echo "RESULT cbl $&cbl2"
echo "RESULT cnbl $&cnbl"
echo "RESULT q1_v $q1v"
echo "RESULT q0_v $q0v"
.endc
.end
