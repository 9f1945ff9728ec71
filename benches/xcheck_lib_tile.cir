* xcheck_lib_tile -- the Liberty arcs of array16 (views/lib/array16_<c>.lib) at every output pin's real position, and the
* energy of a word read and of a word write, on the WHOLE extracted tile build/array16/array16_pex.spice in a 128-cell
* column: a second, independent simulation (issue 20; nothing shared with benches/column_char.cir or flow/bench.tcl:
* own drivers, own sequence, own measures). The arcs of every pin at both points are held against the 128-cell column
* of extracted leaf cells (benches/xcheck_lib_col.cir); this deck adds the tile's own wiring, position by position, at
* the centre point (a cycle of the tile costs ~13 CPU-s: the sequence is kept to four).
* Parameters from the Liberty file (tests/xcheck_liberty.tcl -params LIB): p_rst (RST min_pulse_width_high), p_rw
*  (RSTB setup_rising to WL<i>), p_pw (PCB setup_rising to WL<i>), p_wl (WL<i> min_pulse_width_high), tr_c/cl_c (index 2
*  of the WL->QB template: the centre point), tr_k/cl_k (index 1); the Makefile adds tqw (the read cycle's window from
*  the WL start to the next precharge start over which the library's read energy is defined, 5 ns: the library does not
*  state it), tsae (SAE rises tsae after the WL start: the strobe time of the library's SAE->Q table, not stated in it)
*  and tsp (the precharge starts tsp after SAE falls: the library's PCB -> Q comment says "SAE fell 0.2 ns before").
* Column: the tile's 16 cells per bitline plus the other 112 cells of a 128-cell bitline as EXTRACTED bitcells
*  (build/bitcell/bitcell_pex.spice, one instance m=112 per column on BL<j>/BLB<j>, word line at VSS, storing 1 on the
*  BL side: their off access devices feed BL as it falls, the slow side for a read of 0), no lumped bitline figure. The
*  extra cells and every driver run from their own supply (vdrv): the tile's VDD source VT is the tile's alone.
* Inputs: every arc input is driven by the kit's inverter (xcinv) from a ramp; the 10-90 % transition at the pin is
*  MEASURED and the test interpolates the table at it (the drivers aim at tr_c at tt). Outputs: cl_k on every
*  QB<j>/Q<k>, plus (cl_c - cl_k) switched in (ideal switch, 1 ohm) for the centre-point cycles; the switch moves in
*  the middle of a reset (QB, Q low) and a cycle's load stays on through the edges of the next cycle's start.
* Data: every tile cell starts storing 0 on the BL side (.ic), so a read of row r flips all 16 QB<j>.
* Sequence (t_c = start of cycle c = precharge start; reset = RST high and RSTB low):
*  c0  read row 0 at the centre point: PCB falls, RST rises, RSTB falls at t_c; release at t_c + p_rst; PCB rises p_pw
*      before WL0 rises at t_c + p_rst + p_rw; WL0 high p_wl; the next cycle tq = 3.5 ns after the WL start. No strobe
*      (as the library's WL -> QB tables).
*  c1  read row 15, centre edges, load cl_k (the library's smallest load), SAE strobing (tsae after the WL start, falling
*      0.1 ns after WL falls), the next cycle tqw after the WL start: the library's read energy (a read of 0 with the
*      latch strobe). Its start is the reset after c0: RSTB -> QB<j> fall at the centre point.
*  c2  write 1 into row 0 inside a reset: PCB rises 1.5 ns after t2, WE 1.7-4.2 ns, WL0 2.0-4.0 ns, D (all 16) rises at
*      0.5 ns; the precharge restarts at t3 = t2 + 4.5 ns, the reset is held p_rst from t3.
*  c3  read row 0 (now 1: every QB<j> must stay low) at the centre point with SAE rising tsae after the WL start
*      (SAE -> Q<k> rise), falling 0.1 ns after WL falls; Q<k> falls at the precharge start t4, tsp after SAE fell
*      (PCB -> Q<k> fall).
* Figures (XC name value; times ps, energy fJ, power uW; r = row, j = column QB<j>, k = latch Q<k>, p = c):
*  wl_tin_<r>            WL<r> 10-90 % rise at the pin        wlqb_d_<r>_<j>, wlqb_tr_<r>_<j>   WL 50 % -> QB 50 % rise, QB 10-90 %
*  rq_tin_<r>            RSTB 90-10 % fall after read r       rq_d_<r>_<j>, rq_tf_<r>_<j>      RSTB 50 % -> QB 50 % fall, QB 90-10 %
*  sae_tin_<p>, sq_d_<p>_<k>, sq_tr_<p>_<k>                   SAE 50 % rise -> Q 50 % rise, Q 10-90 %
*  pcb_tin_<p>, pq_d_<p>_<k>, pq_tf_<p>_<k>                   PCB 50 % fall -> Q 50 % fall, Q 90-10 %
*  read_ok_<r>           1 if every QB<j> passed VDD/2 within p_wl of WL 50 % and all 16 were back below 10 % after the reset
*  wlfall_hold_<r>       1 if every QB<j> stayed above 90 % from WL falling to the next reset (WL falling moves nothing)
*  rstbrise_hold_<r>     1 if every QB<j> stayed below 10 % from the release to the WL rise (RSTB rising moves nothing)
*  noflip_<p>            1 if no QB<j> passed VDD/2 in the read of 1s (c3)
*  pcbrise_hold          1 if every Q<k> stayed below 10 % from PCB rising (c3, precharge off) to SAE rising
*  write_ok              1 if all 16 cells of row 0 hold 1 after the write
*  read_ok_e             1 if every QB<j> passed VDD/2 within p_wl of WL 50 % in the energy read c1
*  p_rst_uw              tile supply power, reset settled (the last 4 ns before the release of c1), extra cells attached
*  e_read_fj             tile supply energy over c1 (t1 to t2) minus p_rst_uw x (t2 - t1): one word read of 0 with the strobe
*  e_write_fj            the same from t2 to 0.3 ns before the release of c3: the write of 1 and the bitline restore (and the
*                        restore of the read before it, as a read cycle counts the restore of the read before it)
*  n_points              time points of the transient
* Short form (short=1, for a run each time where the full form's results are held; default 0: the full form): the
*  same sequence cut at t1 + p_rst (the end of c1's reset, 24.8 ns of 51.7). It prints the figures of c0 and p_rst_uw:
*  wl_tin_0, wlqb_d_0_<j>, wlqb_tr_0_<j>, rq_tin_0, rq_d_0_<j>, rq_tf_0_<j>, read_ok_0, wlfall_hold_0,
*  rstbrise_hold_0 and p_rst_uw (70 figures, the full form's names; at tt/ss/ff each the full form's to its printed
*  digits); not c1's energy read, the write, c3's SAE/PCB arcs, nor n_points. 29-33 CPU-s against 81-86 (~9 s of
*  either is the netlist and the operating point; a cut at t1 + 2 ns still took 25 s and misses RSTB -> QB at ss,
*  which ends ~3 ns after t1).
* xcheck cells: array16 bitcell
* xcheck defaults: short=0
* xcheck budget: points=4100
* cycle tail after the WL start (tq), driver input ramps per pin class (w WL, b RSTB, s SAE, p PCB) and point
.param tq=3.5n rn=50p tqs={p_wl+0.1n+tsp}
.param kcw=3.6 kkw=0.8 kcb=4.0 kkb=0.65 kcs=3.4 kks=0.8 kcp=4.0 kkp=1.0
.param rcw={tr_c*kcw} rkw={tr_k*kkw} rcb={tr_c*kcb} rkb={tr_k*kkb} rcs={tr_c*kcs} rks={tr_k*kks} rcp={tr_c*kcp} rkp={tr_k*kkp}
* cycle starts t<c> (precharge start)
.param t0=0
.param t1={t0+p_rst+p_rw+tq}
.param t2={t1+p_rst+p_rw+tqw}
.param t3={t2+4.5n}
.param t4={t3+p_rst+p_rw+tqs}
.param tend={short ? t1+p_rst : t4+2.5n}
.csparam t0={t0} t1={t1} t2={t2} t3={t3} t4={t4} tend={tend}
VT vt 0 {vdd}
VD vdrv 0 {vdd}
* the kit's inverter as a pin driver: nMOS wn, pMOS 2 wn, L 0.13 um
.subckt xcinv in out vp vn wn=1u
XMN out in vn vn sg13_lv_nmos w={wn} l=0.13u
XMP out in vp vp sg13_lv_pmos w={2*wn} l=0.13u
.ends
.model xcsw sw vt={vdd/2} vh=0 ron=1 roff=1e12
* the tile
XT WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ D D D D D D D D D D D D D D D D
+ QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11 QB12 QB13 QB14 QB15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ PCB WE RST RSTB SAE vt 0 array16
* the other 112 cells of each 128-cell bitline: extracted bitcells
XL0 BL0 BLB0 0 vdrv 0 bitcell m=112
XL1 BL1 BLB1 0 vdrv 0 bitcell m=112
XL2 BL2 BLB2 0 vdrv 0 bitcell m=112
XL3 BL3 BLB3 0 vdrv 0 bitcell m=112
XL4 BL4 BLB4 0 vdrv 0 bitcell m=112
XL5 BL5 BLB5 0 vdrv 0 bitcell m=112
XL6 BL6 BLB6 0 vdrv 0 bitcell m=112
XL7 BL7 BLB7 0 vdrv 0 bitcell m=112
XL8 BL8 BLB8 0 vdrv 0 bitcell m=112
XL9 BL9 BLB9 0 vdrv 0 bitcell m=112
XL10 BL10 BLB10 0 vdrv 0 bitcell m=112
XL11 BL11 BLB11 0 vdrv 0 bitcell m=112
XL12 BL12 BLB12 0 vdrv 0 bitcell m=112
XL13 BL13 BLB13 0 vdrv 0 bitcell m=112
XL14 BL14 BLB14 0 vdrv 0 bitcell m=112
XL15 BL15 BLB15 0 vdrv 0 bitcell m=112
* loads: cl_k always, cl_c - cl_k through a switch closed while v(swc) is high (centre-point cycles)
CQB0 QB0 0 {cl_k}
SQB0 QB0 qbs0 swc 0 xcsw
CQBS0 qbs0 0 {cl_c-cl_k}
CQB1 QB1 0 {cl_k}
SQB1 QB1 qbs1 swc 0 xcsw
CQBS1 qbs1 0 {cl_c-cl_k}
CQB2 QB2 0 {cl_k}
SQB2 QB2 qbs2 swc 0 xcsw
CQBS2 qbs2 0 {cl_c-cl_k}
CQB3 QB3 0 {cl_k}
SQB3 QB3 qbs3 swc 0 xcsw
CQBS3 qbs3 0 {cl_c-cl_k}
CQB4 QB4 0 {cl_k}
SQB4 QB4 qbs4 swc 0 xcsw
CQBS4 qbs4 0 {cl_c-cl_k}
CQB5 QB5 0 {cl_k}
SQB5 QB5 qbs5 swc 0 xcsw
CQBS5 qbs5 0 {cl_c-cl_k}
CQB6 QB6 0 {cl_k}
SQB6 QB6 qbs6 swc 0 xcsw
CQBS6 qbs6 0 {cl_c-cl_k}
CQB7 QB7 0 {cl_k}
SQB7 QB7 qbs7 swc 0 xcsw
CQBS7 qbs7 0 {cl_c-cl_k}
CQB8 QB8 0 {cl_k}
SQB8 QB8 qbs8 swc 0 xcsw
CQBS8 qbs8 0 {cl_c-cl_k}
CQB9 QB9 0 {cl_k}
SQB9 QB9 qbs9 swc 0 xcsw
CQBS9 qbs9 0 {cl_c-cl_k}
CQB10 QB10 0 {cl_k}
SQB10 QB10 qbs10 swc 0 xcsw
CQBS10 qbs10 0 {cl_c-cl_k}
CQB11 QB11 0 {cl_k}
SQB11 QB11 qbs11 swc 0 xcsw
CQBS11 qbs11 0 {cl_c-cl_k}
CQB12 QB12 0 {cl_k}
SQB12 QB12 qbs12 swc 0 xcsw
CQBS12 qbs12 0 {cl_c-cl_k}
CQB13 QB13 0 {cl_k}
SQB13 QB13 qbs13 swc 0 xcsw
CQBS13 qbs13 0 {cl_c-cl_k}
CQB14 QB14 0 {cl_k}
SQB14 QB14 qbs14 swc 0 xcsw
CQBS14 qbs14 0 {cl_c-cl_k}
CQB15 QB15 0 {cl_k}
SQB15 QB15 qbs15 swc 0 xcsw
CQBS15 qbs15 0 {cl_c-cl_k}
CQ0 Q0 0 {cl_k}
SQ0 Q0 qs0 swc 0 xcsw
CQS0 qs0 0 {cl_c-cl_k}
CQ1 Q1 0 {cl_k}
SQ1 Q1 qs1 swc 0 xcsw
CQS1 qs1 0 {cl_c-cl_k}
CQ2 Q2 0 {cl_k}
SQ2 Q2 qs2 swc 0 xcsw
CQS2 qs2 0 {cl_c-cl_k}
CQ3 Q3 0 {cl_k}
SQ3 Q3 qs3 swc 0 xcsw
CQS3 qs3 0 {cl_c-cl_k}
CQ4 Q4 0 {cl_k}
SQ4 Q4 qs4 swc 0 xcsw
CQS4 qs4 0 {cl_c-cl_k}
CQ5 Q5 0 {cl_k}
SQ5 Q5 qs5 swc 0 xcsw
CQS5 qs5 0 {cl_c-cl_k}
CQ6 Q6 0 {cl_k}
SQ6 Q6 qs6 swc 0 xcsw
CQS6 qs6 0 {cl_c-cl_k}
CQ7 Q7 0 {cl_k}
SQ7 Q7 qs7 swc 0 xcsw
CQS7 qs7 0 {cl_c-cl_k}
* word-line drivers
XDW0 wli0 WL0 vdrv 0 xcinv wn=12u
VWI0 wli0 0 PWL(0 {vdd}
+ {t0+p_rst+p_rw} {vdd} {t0+p_rst+p_rw+rcw} 0 {t0+p_rst+p_rw+p_wl} 0 {t0+p_rst+p_rw+p_wl+rn} {vdd}
+ {t2+2.0n} {vdd} {t2+2.0n+rn} 0 {t2+4.0n} 0 {t2+4.0n+rn} {vdd}
+ {t3+p_rst+p_rw} {vdd} {t3+p_rst+p_rw+rcw} 0 {t3+p_rst+p_rw+p_wl} 0 {t3+p_rst+p_rw+p_wl+rn} {vdd})
XDW15 wli15 WL15 vdrv 0 xcinv wn=12u
VWI15 wli15 0 PWL(0 {vdd}
+ {t1+p_rst+p_rw} {vdd} {t1+p_rst+p_rw+rcw} 0 {t1+p_rst+p_rw+p_wl} 0 {t1+p_rst+p_rw+p_wl+rn} {vdd})
VWI1 WL1 0 0
VWI2 WL2 0 0
VWI3 WL3 0 0
VWI4 WL4 0 0
VWI5 WL5 0 0
VWI6 WL6 0 0
VWI7 WL7 0 0
VWI8 WL8 0 0
VWI9 WL9 0 0
VWI10 WL10 0 0
VWI11 WL11 0 0
VWI12 WL12 0 0
VWI13 WL13 0 0
VWI14 WL14 0 0
* precharge (PCB), reset pair (RST, RSTB), latch strobe (SAE): drivers from inverted ramps
XDP pcbi PCB vdrv 0 xcinv wn=12u
VPI pcbi 0 PWL(0 {vdd} {t0+p_rst+p_rw-p_pw} {vdd} {t0+p_rst+p_rw-p_pw+rn} 0
+ {t1} 0 {t1+rcp} {vdd} {t1+p_rst+p_rw-p_pw} {vdd} {t1+p_rst+p_rw-p_pw+rn} 0
+ {t2} 0 {t2+rcp} {vdd} {t2+1.5n} {vdd} {t2+1.5n+rn} 0
+ {t3} 0 {t3+rn} {vdd} {t3+p_rst+p_rw-p_pw} {vdd} {t3+p_rst+p_rw-p_pw+rn} 0
+ {t4} 0 {t4+rcp} {vdd})
* RST rises with RSTB falling at t1 (the RSTB -> QB arc's condition: "RST (rising with it)"): the same input ramp
XDR rsti RST vdrv 0 xcinv wn=8u
VRI rsti 0 PWL(0 0 {t0+p_rst} 0 {t0+p_rst+rn} {vdd}
+ {t1} {vdd} {t1+rcb} 0 {t1+p_rst} 0 {t1+p_rst+rn} {vdd}
+ {t2} {vdd} {t2+rn} 0 {t3+p_rst} 0 {t3+p_rst+rn} {vdd}
+ {t4} {vdd} {t4+rn} 0)
XDB rstbi RSTB vdrv 0 xcinv wn=24u
VBI rstbi 0 PWL(0 {vdd} {t0+p_rst} {vdd} {t0+p_rst+rn} 0
+ {t1} 0 {t1+rcb} {vdd} {t1+p_rst} {vdd} {t1+p_rst+rn} 0
+ {t2} 0 {t2+rcb} {vdd} {t3+p_rst} {vdd} {t3+p_rst+rn} 0
+ {t4} 0 {t4+rcb} {vdd})
XDS saei SAE vdrv 0 xcinv wn=30u
VSI saei 0 PWL(0 {vdd}
+ {t1+p_rst+p_rw+tsae} {vdd} {t1+p_rst+p_rw+tsae+rcs} 0 {t1+p_rst+p_rw+p_wl+0.1n} 0 {t1+p_rst+p_rw+p_wl+0.1n+rn} {vdd}
+ {t3+p_rst+p_rw+tsae} {vdd} {t3+p_rst+p_rw+tsae+rcs} 0 {t3+p_rst+p_rw+p_wl+0.1n} 0 {t3+p_rst+p_rw+p_wl+0.1n+rn} {vdd})
VSW swc 0 PWL(0 0
+ {t0+p_rst/2} 0 {t0+p_rst/2+rn} {vdd}
+ {t1+p_rst/2} {vdd} {t1+p_rst/2+rn} 0
+ {t3+p_rst/2} 0 {t3+p_rst/2+rn} {vdd})
* write data and enable (not arcs of the library: ideal sources)
VWE WE 0 PWL(0 0 {t2+1.7n} 0 {t2+1.7n+rn} {vdd} {t2+4.2n} {vdd} {t2+4.2n+rn} 0)
VDA D 0 PWL(0 0 {t2+0.5n} 0 {t2+0.5n+rn} {vdd})
* every tile cell stores 0 on the BL side; the extra cells store 1
.ic v(xt.xr0c0.q)=0 v(xt.xr0c1.q)=0 v(xt.xr0c2.q)=0 v(xt.xr0c3.q)=0 v(xt.xr0c4.q)=0 v(xt.xr0c5.q)=0 v(xt.xr0c6.q)=0 v(xt.xr0c7.q)=0
.ic v(xt.xr0c8.q)=0 v(xt.xr0c9.q)=0 v(xt.xr0c10.q)=0 v(xt.xr0c11.q)=0 v(xt.xr0c12.q)=0 v(xt.xr0c13.q)=0 v(xt.xr0c14.q)=0 v(xt.xr0c15.q)=0
.ic v(xt.xr1c0.q)=0 v(xt.xr1c1.q)=0 v(xt.xr1c2.q)=0 v(xt.xr1c3.q)=0 v(xt.xr1c4.q)=0 v(xt.xr1c5.q)=0 v(xt.xr1c6.q)=0 v(xt.xr1c7.q)=0
.ic v(xt.xr1c8.q)=0 v(xt.xr1c9.q)=0 v(xt.xr1c10.q)=0 v(xt.xr1c11.q)=0 v(xt.xr1c12.q)=0 v(xt.xr1c13.q)=0 v(xt.xr1c14.q)=0 v(xt.xr1c15.q)=0
.ic v(xt.xr2c0.q)=0 v(xt.xr2c1.q)=0 v(xt.xr2c2.q)=0 v(xt.xr2c3.q)=0 v(xt.xr2c4.q)=0 v(xt.xr2c5.q)=0 v(xt.xr2c6.q)=0 v(xt.xr2c7.q)=0
.ic v(xt.xr2c8.q)=0 v(xt.xr2c9.q)=0 v(xt.xr2c10.q)=0 v(xt.xr2c11.q)=0 v(xt.xr2c12.q)=0 v(xt.xr2c13.q)=0 v(xt.xr2c14.q)=0 v(xt.xr2c15.q)=0
.ic v(xt.xr3c0.q)=0 v(xt.xr3c1.q)=0 v(xt.xr3c2.q)=0 v(xt.xr3c3.q)=0 v(xt.xr3c4.q)=0 v(xt.xr3c5.q)=0 v(xt.xr3c6.q)=0 v(xt.xr3c7.q)=0
.ic v(xt.xr3c8.q)=0 v(xt.xr3c9.q)=0 v(xt.xr3c10.q)=0 v(xt.xr3c11.q)=0 v(xt.xr3c12.q)=0 v(xt.xr3c13.q)=0 v(xt.xr3c14.q)=0 v(xt.xr3c15.q)=0
.ic v(xt.xr4c0.q)=0 v(xt.xr4c1.q)=0 v(xt.xr4c2.q)=0 v(xt.xr4c3.q)=0 v(xt.xr4c4.q)=0 v(xt.xr4c5.q)=0 v(xt.xr4c6.q)=0 v(xt.xr4c7.q)=0
.ic v(xt.xr4c8.q)=0 v(xt.xr4c9.q)=0 v(xt.xr4c10.q)=0 v(xt.xr4c11.q)=0 v(xt.xr4c12.q)=0 v(xt.xr4c13.q)=0 v(xt.xr4c14.q)=0 v(xt.xr4c15.q)=0
.ic v(xt.xr5c0.q)=0 v(xt.xr5c1.q)=0 v(xt.xr5c2.q)=0 v(xt.xr5c3.q)=0 v(xt.xr5c4.q)=0 v(xt.xr5c5.q)=0 v(xt.xr5c6.q)=0 v(xt.xr5c7.q)=0
.ic v(xt.xr5c8.q)=0 v(xt.xr5c9.q)=0 v(xt.xr5c10.q)=0 v(xt.xr5c11.q)=0 v(xt.xr5c12.q)=0 v(xt.xr5c13.q)=0 v(xt.xr5c14.q)=0 v(xt.xr5c15.q)=0
.ic v(xt.xr6c0.q)=0 v(xt.xr6c1.q)=0 v(xt.xr6c2.q)=0 v(xt.xr6c3.q)=0 v(xt.xr6c4.q)=0 v(xt.xr6c5.q)=0 v(xt.xr6c6.q)=0 v(xt.xr6c7.q)=0
.ic v(xt.xr6c8.q)=0 v(xt.xr6c9.q)=0 v(xt.xr6c10.q)=0 v(xt.xr6c11.q)=0 v(xt.xr6c12.q)=0 v(xt.xr6c13.q)=0 v(xt.xr6c14.q)=0 v(xt.xr6c15.q)=0
.ic v(xt.xr7c0.q)=0 v(xt.xr7c1.q)=0 v(xt.xr7c2.q)=0 v(xt.xr7c3.q)=0 v(xt.xr7c4.q)=0 v(xt.xr7c5.q)=0 v(xt.xr7c6.q)=0 v(xt.xr7c7.q)=0
.ic v(xt.xr7c8.q)=0 v(xt.xr7c9.q)=0 v(xt.xr7c10.q)=0 v(xt.xr7c11.q)=0 v(xt.xr7c12.q)=0 v(xt.xr7c13.q)=0 v(xt.xr7c14.q)=0 v(xt.xr7c15.q)=0
.ic v(xt.xr8c0.q)=0 v(xt.xr8c1.q)=0 v(xt.xr8c2.q)=0 v(xt.xr8c3.q)=0 v(xt.xr8c4.q)=0 v(xt.xr8c5.q)=0 v(xt.xr8c6.q)=0 v(xt.xr8c7.q)=0
.ic v(xt.xr8c8.q)=0 v(xt.xr8c9.q)=0 v(xt.xr8c10.q)=0 v(xt.xr8c11.q)=0 v(xt.xr8c12.q)=0 v(xt.xr8c13.q)=0 v(xt.xr8c14.q)=0 v(xt.xr8c15.q)=0
.ic v(xt.xr9c0.q)=0 v(xt.xr9c1.q)=0 v(xt.xr9c2.q)=0 v(xt.xr9c3.q)=0 v(xt.xr9c4.q)=0 v(xt.xr9c5.q)=0 v(xt.xr9c6.q)=0 v(xt.xr9c7.q)=0
.ic v(xt.xr9c8.q)=0 v(xt.xr9c9.q)=0 v(xt.xr9c10.q)=0 v(xt.xr9c11.q)=0 v(xt.xr9c12.q)=0 v(xt.xr9c13.q)=0 v(xt.xr9c14.q)=0 v(xt.xr9c15.q)=0
.ic v(xt.xr10c0.q)=0 v(xt.xr10c1.q)=0 v(xt.xr10c2.q)=0 v(xt.xr10c3.q)=0 v(xt.xr10c4.q)=0 v(xt.xr10c5.q)=0 v(xt.xr10c6.q)=0 v(xt.xr10c7.q)=0
.ic v(xt.xr10c8.q)=0 v(xt.xr10c9.q)=0 v(xt.xr10c10.q)=0 v(xt.xr10c11.q)=0 v(xt.xr10c12.q)=0 v(xt.xr10c13.q)=0 v(xt.xr10c14.q)=0 v(xt.xr10c15.q)=0
.ic v(xt.xr11c0.q)=0 v(xt.xr11c1.q)=0 v(xt.xr11c2.q)=0 v(xt.xr11c3.q)=0 v(xt.xr11c4.q)=0 v(xt.xr11c5.q)=0 v(xt.xr11c6.q)=0 v(xt.xr11c7.q)=0
.ic v(xt.xr11c8.q)=0 v(xt.xr11c9.q)=0 v(xt.xr11c10.q)=0 v(xt.xr11c11.q)=0 v(xt.xr11c12.q)=0 v(xt.xr11c13.q)=0 v(xt.xr11c14.q)=0 v(xt.xr11c15.q)=0
.ic v(xt.xr12c0.q)=0 v(xt.xr12c1.q)=0 v(xt.xr12c2.q)=0 v(xt.xr12c3.q)=0 v(xt.xr12c4.q)=0 v(xt.xr12c5.q)=0 v(xt.xr12c6.q)=0 v(xt.xr12c7.q)=0
.ic v(xt.xr12c8.q)=0 v(xt.xr12c9.q)=0 v(xt.xr12c10.q)=0 v(xt.xr12c11.q)=0 v(xt.xr12c12.q)=0 v(xt.xr12c13.q)=0 v(xt.xr12c14.q)=0 v(xt.xr12c15.q)=0
.ic v(xt.xr13c0.q)=0 v(xt.xr13c1.q)=0 v(xt.xr13c2.q)=0 v(xt.xr13c3.q)=0 v(xt.xr13c4.q)=0 v(xt.xr13c5.q)=0 v(xt.xr13c6.q)=0 v(xt.xr13c7.q)=0
.ic v(xt.xr13c8.q)=0 v(xt.xr13c9.q)=0 v(xt.xr13c10.q)=0 v(xt.xr13c11.q)=0 v(xt.xr13c12.q)=0 v(xt.xr13c13.q)=0 v(xt.xr13c14.q)=0 v(xt.xr13c15.q)=0
.ic v(xt.xr14c0.q)=0 v(xt.xr14c1.q)=0 v(xt.xr14c2.q)=0 v(xt.xr14c3.q)=0 v(xt.xr14c4.q)=0 v(xt.xr14c5.q)=0 v(xt.xr14c6.q)=0 v(xt.xr14c7.q)=0
.ic v(xt.xr14c8.q)=0 v(xt.xr14c9.q)=0 v(xt.xr14c10.q)=0 v(xt.xr14c11.q)=0 v(xt.xr14c12.q)=0 v(xt.xr14c13.q)=0 v(xt.xr14c14.q)=0 v(xt.xr14c15.q)=0
.ic v(xt.xr15c0.q)=0 v(xt.xr15c1.q)=0 v(xt.xr15c2.q)=0 v(xt.xr15c3.q)=0 v(xt.xr15c4.q)=0 v(xt.xr15c5.q)=0 v(xt.xr15c6.q)=0 v(xt.xr15c7.q)=0
.ic v(xt.xr15c8.q)=0 v(xt.xr15c9.q)=0 v(xt.xr15c10.q)=0 v(xt.xr15c11.q)=0 v(xt.xr15c12.q)=0 v(xt.xr15c13.q)=0 v(xt.xr15c14.q)=0 v(xt.xr15c15.q)=0
.ic v(xl0.q.n0)={vdd} v(xl1.q.n0)={vdd} v(xl2.q.n0)={vdd} v(xl3.q.n0)={vdd} v(xl4.q.n0)={vdd} v(xl5.q.n0)={vdd} v(xl6.q.n0)={vdd} v(xl7.q.n0)={vdd}
.ic v(xl8.q.n0)={vdd} v(xl9.q.n0)={vdd} v(xl10.q.n0)={vdd} v(xl11.q.n0)={vdd} v(xl12.q.n0)={vdd} v(xl13.q.n0)={vdd} v(xl14.q.n0)={vdd} v(xl15.q.n0)={vdd}
* the trapezoidal method (whose rule the energy integrals repeat) at a 100 ps largest step: gear at 2 ns stretched
* the QB rise times by 15 %
.options klu reltol=3e-4
.control
save v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
save v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10) v(qb11) v(qb12) v(qb13) v(qb14) v(qb15)
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(rstb) v(pcb) v(sae) i(vt) time
save v(xt.xr0c0.q) v(xt.xr0c1.q) v(xt.xr0c2.q) v(xt.xr0c3.q) v(xt.xr0c4.q) v(xt.xr0c5.q) v(xt.xr0c6.q) v(xt.xr0c7.q)
save v(xt.xr0c8.q) v(xt.xr0c9.q) v(xt.xr0c10.q) v(xt.xr0c11.q) v(xt.xr0c12.q) v(xt.xr0c13.q) v(xt.xr0c14.q) v(xt.xr0c15.q)
tran 50p $&tend 0 100p
let vh = vdd/2
let v10 = 0.1*vdd
let v90 = 0.9*vdd
* cycle starts as a vector; the read of 0 is cycle 0 (row 0)
let ts = vector(5)
let ts[0] = t0
let ts[1] = t1
let ts[2] = t2
let ts[3] = t3
let ts[4] = t4
let rows = vector(2)
let rows[0] = 0
* ---- reads of 0, rows 0..15: WL<r> -> QB<j> rise; the reset after it: RSTB -> QB<j> fall
let cy = 0
while cy lt 1
  let r = rows[cy]
  set rs = "$&r"
  let ta = ts[cy]
  let tb = ts[cy+1]
  let tw = ta + p_rst + p_rw
  let tl = tw + p_wl
  meas tran w50 when v(wl{$rs})=$&vh rise=1 td=$&ta
  meas tran w10 when v(wl{$rs})=$&v10 rise=1 td=$&ta
  meas tran w90 when v(wl{$rs})=$&v90 rise=1 td=$&ta
  let x = 1e12*(w90 - w10)
  echo "XC wl_tin_{$rs} $&x"
  let tacc = w50 + p_wl
  let tr0 = tb - 50e-12
  meas tran b50 when v(rstb)=$&vh fall=1 td=$&tr0
  meas tran b90 when v(rstb)=$&v90 fall=1 td=$&tr0
  meas tran b10 when v(rstb)=$&v10 fall=1 td=$&tr0
  let x = 1e12*(b10 - b90)
  echo "XC rq_tin_{$rs} $&x"
  let ok = 1
  let hf = 1
  let hr = 1
  let trel = ta + p_rst + 0.3e-9
  let tlate = tb - 20e-12
  let tnext = tb + 4e-9
  let tnext2 = tb + p_rst - 0.2e-9
  let j = 0
  while j lt 16
    set js = "$&j"
    meas tran qmx max v(qb{$js}) from=$&tw to=$&tb
    if qmx gt v90
      meas tran q50 when v(qb{$js})=$&vh rise=1 td=$&tw
      meas tran q10 when v(qb{$js})=$&v10 rise=1 td=$&tw
      meas tran q90 when v(qb{$js})=$&v90 rise=1 td=$&tw
      let x = 1e12*(q50 - w50)
      echo "XC wlqb_d_{$rs}_{$js} $&x"
      let x = 1e12*(q90 - q10)
      echo "XC wlqb_tr_{$rs}_{$js} $&x"
      if q50 gt tacc
        let ok = 0
      end
      meas tran f50 when v(qb{$js})=$&vh fall=1 td=$&tr0
      meas tran f90 when v(qb{$js})=$&v90 fall=1 td=$&tr0
      meas tran f10 when v(qb{$js})=$&v10 fall=1 td=$&tr0
      let x = 1e12*(f50 - b50)
      echo "XC rq_d_{$rs}_{$js} $&x"
      let x = 1e12*(f10 - f90)
      echo "XC rq_tf_{$rs}_{$js} $&x"
      let th = tl
      if q90 gt th
        let th = q90 + 0.1e-9
      end
      meas tran qmn min v(qb{$js}) from=$&th to=$&tlate
      if qmn lt v90
        let hf = 0
      end
    else
      let ok = 0
    end
    meas tran qmx max v(qb{$js}) from=$&tnext to=$&tnext2
    if qmx gt v10
      let ok = 0
    end
    meas tran qmx max v(qb{$js}) from=$&trel to=$&tw
    if qmx gt v10
      let hr = 0
    end
    let j = j + 1
  end
  echo "XC read_ok_{$rs} $&ok"
  echo "XC wlfall_hold_{$rs} $&hf"
  echo "XC rstbrise_hold_{$rs} $&hr"
  let cy = cy + 1
end
* the full form alone from here on (c3's reads of 1, the write): the short form's transient ends with c1's reset
if short eq 0
  * ---- reads of 1 (row 0 after the write), c17 centre, c18 corner: SAE -> Q<k> rise, PCB -> Q<k> fall
  let c = 3
  while c lt 4
    if c = 3
      set ps = "c"
    else
      set ps = "k"
    end
    let ta = ts[c]
    let tb = ts[c+1]
    let tw = ta + p_rst + p_rw
    let tsf = tw + p_wl + 0.1e-9
    meas tran s50 when v(sae)=$&vh rise=1 td=$&tw
    meas tran s10 when v(sae)=$&v10 rise=1 td=$&tw
    meas tran s90 when v(sae)=$&v90 rise=1 td=$&tw
    let x = 1e12*(s90 - s10)
    echo "XC sae_tin_{$ps} $&x"
    let tr0 = tb - 50e-12
    meas tran p50 when v(pcb)=$&vh fall=1 td=$&tr0
    meas tran p90 when v(pcb)=$&v90 fall=1 td=$&tr0
    meas tran p10 when v(pcb)=$&v10 fall=1 td=$&tr0
    let x = 1e12*(p10 - p90)
    echo "XC pcb_tin_{$ps} $&x"
    let nf = 1
    let j = 0
    while j lt 16
      set js = "$&j"
      meas tran qmx max v(qb{$js}) from=$&tw to=$&tb
      if qmx gt vh
        let nf = 0
      end
      let j = j + 1
    end
    echo "XC noflip_{$ps} $&nf"
    let sh = 1
    let tsh = tsf + 0.3e-9
    let tlate = tb - 20e-12
    let k = 0
    while k lt 8
      set ks = "$&k"
      meas tran qmx max v(q{$ks}) from=$&tw to=$&tb
      if qmx gt v90
        meas tran q50 when v(q{$ks})=$&vh rise=1 td=$&tw
        meas tran q10 when v(q{$ks})=$&v10 rise=1 td=$&tw
        meas tran q90 when v(q{$ks})=$&v90 rise=1 td=$&tw
        let x = 1e12*(q50 - s50)
        echo "XC sq_d_{$ps}_{$ks} $&x"
        let x = 1e12*(q90 - q10)
        echo "XC sq_tr_{$ps}_{$ks} $&x"
        meas tran f50 when v(q{$ks})=$&vh fall=1 td=$&tr0
        meas tran f90 when v(q{$ks})=$&v90 fall=1 td=$&tr0
        meas tran f10 when v(q{$ks})=$&v10 fall=1 td=$&tr0
        let x = 1e12*(f50 - p50)
        echo "XC pq_d_{$ps}_{$ks} $&x"
        let x = 1e12*(f10 - f90)
        echo "XC pq_tf_{$ps}_{$ks} $&x"
      else
        let sh = 0
      end
      let k = k + 1
    end
    let c = c + 1
  end
  * PCB rising (precharge off in c18) leaves Q<k> low
  let ph = 1
  let tpa = t3 + p_rst + p_rw - p_pw + 50e-12
  let tpb = t3 + p_rst + p_rw + tsae
  let k = 0
  while k lt 8
    set ks = "$&k"
    meas tran qmx max v(q{$ks}) from=$&tpa to=$&tpb
    if qmx gt v10
      let ph = 0
    end
    let k = k + 1
  end
  echo "XC pcbrise_hold $&ph"
  * the write of row 0
  let wok = 1
  let j = 0
  while j lt 16
    set js = "$&j"
    meas tran cq find v(xt.xr0c{$js}.q) at=$&t3
    if cq lt v90
      let wok = 0
    end
    let j = j + 1
  end
  echo "XC write_ok $&wok"
end
* ---- energy: the tile's own supply VT. The reset-state power: c16's reset, its last 4 ns
let pa = t1 + p_rst - 4e-9
let pb = t1 + p_rst - 0.2e-9
meas tran qrst integ i(vt) from=$&pa to=$&pb
let prst = -vdd*qrst/(pb - pa)
let x = 1e6*prst
echo "XC p_rst_uw $&x"
* the full form alone (c1's read, c2's write)
if short eq 0
  * the energy read c1 (row 15, SAE strobing, centre edges, load cl_k): its read must have worked
  let ok = 1
  let tw = t1 + p_rst + p_rw
  meas tran w50 when v(wl15)=$&vh rise=1 td=$&t1
  let tacc = w50 + p_wl
  let j = 0
  while j lt 16
    set js = "$&j"
    meas tran qmx max v(qb{$js}) from=$&tw to=$&tacc
    if qmx lt vh
      let ok = 0
    end
    let j = j + 1
  end
  echo "XC read_ok_e $&ok"
  meas tran qrd integ i(vt) from=$&t1 to=$&t2
  let x = 1e15*(-vdd*qrd - prst*(t2 - t1))
  echo "XC e_read_fj $&x"
  let tw2 = t3 + p_rst - 0.3e-9
  meas tran qwr integ i(vt) from=$&t2 to=$&tw2
  let x = 1e15*(-vdd*qwr - prst*(tw2 - t2))
  echo "XC e_write_fj $&x"
  let npts = length(time)
  echo "XC n_points $&npts"
end
rusage time
.endc
.end
