* bitcell_blcap -- capacitance one bitcell adds to its bitline (BL), at the corner, WL off, and the
* budget: points=100 iterations=100 (per analysis, flow/ngspice.tcl: 4x the most seen, 1 points and 5 iterations)
* lumped load of a column bench: cbl = (p_ncell - 2) x (c_cell + cwire).
* c_cell: measured here on the EXTRACTED bitcell (its own wiring, from Magic, and the access device's
* junction and overlap, from the kit's model); cwire: what the tile adds per cell between cells (the
* top-level capacitors on an inner bitline of the extracted 16x16 tile, flow/tile_blcap.tcl ->
* build/array16/tile_bl.txt; capacitors inside a bitcell are in its own extraction), of which cnb
* couples to the neighbouring column's BLB. The make rule writes build/results_post/bitcell_blcap_<corner>.txt.
* Method: small-signal C = Im(I)/(2 pi f) at BL = VDD (where the bitline sits while the NSR-SA
* senses), one cell storing 1 and one storing 0 on the BL side (.nodeset); the figure is the larger.
* Parameters: cwire, cnb (F per cell; 0 when not given: the bare cell).
* Figures: c_cell1_ff, c_cell0_ff, c_cell_ff (max), c_bl_ff (p_ncell x (c_cell + cwire)),
*   cbl (F: (p_ncell - 2) x (c_cell + cwire), the lumped load of a column bench that draws two cells),
*   cnbl (F: (p_ncell - 2) x cnb, the part of cbl that couples to the neighbouring BLB).
.include setup.inc
VDD vdd 0 {vdd}
VSS vss 0 0
VWL wl 0 0
VBL1 bl1 0 DC {vdd} AC 1
VBL0 bl0 0 DC {vdd} AC 1
VBLB blb 0 {vdd}
XC1 bl1 blb wl vdd vss bitcell
XC0 bl0 blb wl vdd vss bitcell
.nodeset v(xc1.q)={vdd} v(xc1.qb)=0 v(xc0.q)=0 v(xc0.qb)={vdd}
.control
op
rusage totiter traniter tranpoints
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
let cbl = (c + 1e15*cwire)*p_ncell
echo "RESULT c_cell1_ff $&c1"
echo "RESULT c_cell0_ff $&c0"
echo "RESULT c_cell_ff $&c"
echo "RESULT c_bl_ff $&cbl"
* cbl: the lumped load of a column bench that draws two cells itself (farad)
let cbl2 = (1e-15*c + cwire)*(p_ncell - 2)
let cnbl = cnb*(p_ncell - 2)
echo "RESULT cbl $&cbl2"
echo "RESULT cnbl $&cnbl"
echo "RESULT q1_v $q1v"
echo "RESULT q0_v $q0v"
.endc
.end
