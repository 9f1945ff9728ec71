* xcheck_lib_pins -- the capacitance of EVERY input pin of array16 and of its bitline pins BL<j>/BLB<j>, and the
* static power in the two states of views/lib/array16_<c>.lib (leakage_power when "RST & !RSTB & !PCB & !WE & !SAE",
* the reset, and when "!RST & RSTB & !PCB & !WE & !SAE", released), on the WHOLE extracted tile
* build/array16/array16_pex.spice alone (issue 20: a second, independent simulation; nothing shared with
* benches/pin_caps.cir, benches/column_leak.cir or flow/bench.tcl).
* Method: every pin has its own ideal source; a pin's capacitance is the charge its source delivers over a 100 ps
*  ramp and the 1.4 ns after it, divided by the swing, averaged over the rising and the falling ramp (rise then fall
*  for pins idle low, fall then rise for pins idle high), every other pin still. The word lines ramp in two
*  interleaved groups (even, odd: measured alike alone, 0.1 %), the bitlines by column (BL and BLB of the even columns,
*  then of the odd: the neighbour of BL<j> is BLB<j-1>, in the other group; BL7 once more alone: the grouping error).
*  Each data pin ramps alone, once, from the idle state (its first rise also discharges the write driver's floating
*  node under it, ~10 % of the charge; paired with other pins D7 took 11 % more).
* State (the reset state of the library, the array idle): RST high, RSTB low, PCB low (precharge on), WL, WE, SAE, D
*  low; cells as extracted start (.ic: every cell stores 0 on the BL side). Every bitline is held at VDD by its own
*  source through an ideal switch (1 ohm; open 1e12 ohm) while the input pins ramp (a word line then reads into a
*  bitline that does not move: without it, 8 word lines at once pull the bitlines down and the coupling of every pin
*  to them counts: WL 26 % more). For BL<j>/BLB<j> the precharge is off (PCB high) and the sources swing full rail
*  VDD -> 0 -> VDD; BL7 also VDD -> VDD - 0.2 V -> VDD (a read's swing; information). The switches open before the
*  static power is measured (the bitlines then float on the precharge, as in the array).
* Sequence (ns, ramp up / back 1.5 ns later): WL even 2 | WL odd 5 | D<j> alone 8 + 3j (j = 0..15) |
*  PCB 56 | WE 59 | RST (down, up) 62 | RSTB 65 | SAE 68 | 71 PCB up | BL, BLB of even columns down/up 72/74 |
*  of odd columns 76/78 | BL7 alone 80/82 | BL7 by 0.2 V 84/85 | 86.5 PCB down, 87 switches open |
*  88-90 reset settled (p_rst_uw) | 90 release (RST down, RSTB up, precharge on) | 105-110 released, settled
*  (p_rel_uw; an NSR-SA settles within 10 ns of its release).
* Figures (XC name value): c_<pin>_ff for WL<j>, D<j>, PCB, WE, RST, RSTB, SAE, BL<j>, BLB<j>; c_bl7_alone_ff,
*  c_bl7_small_ff (fF); p_rst_uw, p_rel_uw (uW, the tile's supply VT); qb_rel_max
*  (V: the largest QB<j> in the released state).
* Short form (short=1, for a run each time where the full form's results are held; default 0: the full form): a
*  leading subset of the same sequence, every step as in the full form: both word-line groups (2, 5 ns), D0 and D1
*  alone (8, 11 ns), then the control pins and the bitline phase ds = 42 ns earlier than in the full form (PCB 14 |
*  WE 17 | RST 20 | RSTB 23 | SAE 26 | 29 PCB up | BL, BLB of the even columns down/up 30/32), D2..D15 idle; the
*  transient ends at 34 ns (~35 % of the full form's CPU time: 51-58 s against 145-150 s, tt/ss/ff). It prints
*  c_wl<j>_ff (every j), c_d0_ff, c_d1_ff, c_pcb_ff, c_we_ff, c_rst_ff, c_rstb_ff, c_sae_ff, c_bl<j>_ff and c_blb<j>_ff
*  of the even j: 39 figures, the full form's names; not the odd columns, c_bl7_alone_ff, c_bl7_small_ff, the static
*  power, qb_rel_max nor n_points. Against the full form at tt/ss/ff: c_we_ff 0.9-1.1 % (0.41-0.53 fF) and c_pcb_ff
*  0.01 % higher (the write drivers under D2..D15 meet WE with their floating node as the start left it, not
*  discharged by their D's ramp), every other figure the same to its printed digits.
* xcheck cells: array16
* xcheck defaults: short=0
* xcheck budget: points=10300
.param rr=100p
* the short form (short=1): the control pins and the bitlines ds = 42 ns earlier (right after D1), the transient
* ends where the odd columns' swing would start
.param ds={short ? 42n : 0}
.param tstop={short ? 76n-ds : 110n}
.csparam ds={ds} tstop={tstop}
VT vt 0 {vdd}
.model xcsw sw vt={vdd/2} vh=0 ron=1 roff=1e12
XT WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11 QB12 QB13 QB14 QB15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ PCB WE RST RSTB SAE vt 0 array16
* word lines: even at 2 ns, odd at 5 ns; data pins one at a time from 8 ns
VWL0 WL0 0 PWL(0 0 2n 0 {2n+rr} {vdd} 3.5n {vdd} {3.5n+rr} 0)
VWL1 WL1 0 PWL(0 0 5n 0 {5n+rr} {vdd} 6.5n {vdd} {6.5n+rr} 0)
VWL2 WL2 0 PWL(0 0 2n 0 {2n+rr} {vdd} 3.5n {vdd} {3.5n+rr} 0)
VWL3 WL3 0 PWL(0 0 5n 0 {5n+rr} {vdd} 6.5n {vdd} {6.5n+rr} 0)
VWL4 WL4 0 PWL(0 0 2n 0 {2n+rr} {vdd} 3.5n {vdd} {3.5n+rr} 0)
VWL5 WL5 0 PWL(0 0 5n 0 {5n+rr} {vdd} 6.5n {vdd} {6.5n+rr} 0)
VWL6 WL6 0 PWL(0 0 2n 0 {2n+rr} {vdd} 3.5n {vdd} {3.5n+rr} 0)
VWL7 WL7 0 PWL(0 0 5n 0 {5n+rr} {vdd} 6.5n {vdd} {6.5n+rr} 0)
VWL8 WL8 0 PWL(0 0 2n 0 {2n+rr} {vdd} 3.5n {vdd} {3.5n+rr} 0)
VWL9 WL9 0 PWL(0 0 5n 0 {5n+rr} {vdd} 6.5n {vdd} {6.5n+rr} 0)
VWL10 WL10 0 PWL(0 0 2n 0 {2n+rr} {vdd} 3.5n {vdd} {3.5n+rr} 0)
VWL11 WL11 0 PWL(0 0 5n 0 {5n+rr} {vdd} 6.5n {vdd} {6.5n+rr} 0)
VWL12 WL12 0 PWL(0 0 2n 0 {2n+rr} {vdd} 3.5n {vdd} {3.5n+rr} 0)
VWL13 WL13 0 PWL(0 0 5n 0 {5n+rr} {vdd} 6.5n {vdd} {6.5n+rr} 0)
VWL14 WL14 0 PWL(0 0 2n 0 {2n+rr} {vdd} 3.5n {vdd} {3.5n+rr} 0)
VWL15 WL15 0 PWL(0 0 5n 0 {5n+rr} {vdd} 6.5n {vdd} {6.5n+rr} 0)
VD0 D0 0 PWL(0 0 8n 0 {8n+rr} {vdd} 9.5n {vdd} {9.5n+rr} 0)
VD1 D1 0 PWL(0 0 11n 0 {11n+rr} {vdd} 12.5n {vdd} {12.5n+rr} 0)
* (the short form: D2..D15 idle)
.if (short == 0)
VD2 D2 0 PWL(0 0 14n 0 {14n+rr} {vdd} 15.5n {vdd} {15.5n+rr} 0)
VD3 D3 0 PWL(0 0 17n 0 {17n+rr} {vdd} 18.5n {vdd} {18.5n+rr} 0)
VD4 D4 0 PWL(0 0 20n 0 {20n+rr} {vdd} 21.5n {vdd} {21.5n+rr} 0)
VD5 D5 0 PWL(0 0 23n 0 {23n+rr} {vdd} 24.5n {vdd} {24.5n+rr} 0)
VD6 D6 0 PWL(0 0 26n 0 {26n+rr} {vdd} 27.5n {vdd} {27.5n+rr} 0)
VD7 D7 0 PWL(0 0 29n 0 {29n+rr} {vdd} 30.5n {vdd} {30.5n+rr} 0)
VD8 D8 0 PWL(0 0 32n 0 {32n+rr} {vdd} 33.5n {vdd} {33.5n+rr} 0)
VD9 D9 0 PWL(0 0 35n 0 {35n+rr} {vdd} 36.5n {vdd} {36.5n+rr} 0)
VD10 D10 0 PWL(0 0 38n 0 {38n+rr} {vdd} 39.5n {vdd} {39.5n+rr} 0)
VD11 D11 0 PWL(0 0 41n 0 {41n+rr} {vdd} 42.5n {vdd} {42.5n+rr} 0)
VD12 D12 0 PWL(0 0 44n 0 {44n+rr} {vdd} 45.5n {vdd} {45.5n+rr} 0)
VD13 D13 0 PWL(0 0 47n 0 {47n+rr} {vdd} 48.5n {vdd} {48.5n+rr} 0)
VD14 D14 0 PWL(0 0 50n 0 {50n+rr} {vdd} 51.5n {vdd} {51.5n+rr} 0)
VD15 D15 0 PWL(0 0 53n 0 {53n+rr} {vdd} 54.5n {vdd} {54.5n+rr} 0)
.else
VD2 D2 0 0
VD3 D3 0 0
VD4 D4 0 0
VD5 D5 0 0
VD6 D6 0 0
VD7 D7 0 0
VD8 D8 0 0
VD9 D9 0 0
VD10 D10 0 0
VD11 D11 0 0
VD12 D12 0 0
VD13 D13 0 0
VD14 D14 0 0
VD15 D15 0 0
.endif
* the global inputs one at a time; PCB also off for the bitline phase; RST/RSTB released at 90 ns
VPCB PCB 0 PWL(0 0 {56n-ds} 0 {56n-ds+rr} {vdd} {57.5n-ds} {vdd} {57.5n-ds+rr} 0 {71n-ds} 0 {71n-ds+rr} {vdd} {86.5n-ds} {vdd} {86.5n-ds+rr} 0)
VWE WE 0 PWL(0 0 {59n-ds} 0 {59n-ds+rr} {vdd} {60.5n-ds} {vdd} {60.5n-ds+rr} 0)
VRST RST 0 PWL(0 {vdd} {62n-ds} {vdd} {62n-ds+rr} 0 {63.5n-ds} 0 {63.5n-ds+rr} {vdd} {90n-ds} {vdd} {90n-ds+rr} 0)
VRSTB RSTB 0 PWL(0 0 {65n-ds} 0 {65n-ds+rr} {vdd} {66.5n-ds} {vdd} {66.5n-ds+rr} 0 {90n-ds} 0 {90n-ds+rr} {vdd})
VSAE SAE 0 PWL(0 0 {68n-ds} 0 {68n-ds+rr} {vdd} {69.5n-ds} {vdd} {69.5n-ds+rr} 0)
* bitlines: every one held by its source through a switch closed until 87 ns; BL and BLB of the even columns swing
* at 72 ns, of the odd columns at 76 ns, BL7 again alone at 80 ns and by 0.2 V at 84 ns
VSW swc 0 PWL(0 {vdd} {87n-ds} {vdd} {87n-ds+rr} 0)
SBL0 BL0 sbl0 swc 0 xcsw
VBL0 sbl0 0 PWL(0 {vdd} {72n-ds} {vdd} {72n-ds+rr} 0 {74n-ds} 0 {74n-ds+rr} {vdd})
SBL1 BL1 sbl1 swc 0 xcsw
VBL1 sbl1 0 PWL(0 {vdd} {76n-ds} {vdd} {76n-ds+rr} 0 {78n-ds} 0 {78n-ds+rr} {vdd})
SBL2 BL2 sbl2 swc 0 xcsw
VBL2 sbl2 0 PWL(0 {vdd} {72n-ds} {vdd} {72n-ds+rr} 0 {74n-ds} 0 {74n-ds+rr} {vdd})
SBL3 BL3 sbl3 swc 0 xcsw
VBL3 sbl3 0 PWL(0 {vdd} {76n-ds} {vdd} {76n-ds+rr} 0 {78n-ds} 0 {78n-ds+rr} {vdd})
SBL4 BL4 sbl4 swc 0 xcsw
VBL4 sbl4 0 PWL(0 {vdd} {72n-ds} {vdd} {72n-ds+rr} 0 {74n-ds} 0 {74n-ds+rr} {vdd})
SBL5 BL5 sbl5 swc 0 xcsw
VBL5 sbl5 0 PWL(0 {vdd} {76n-ds} {vdd} {76n-ds+rr} 0 {78n-ds} 0 {78n-ds+rr} {vdd})
SBL6 BL6 sbl6 swc 0 xcsw
VBL6 sbl6 0 PWL(0 {vdd} {72n-ds} {vdd} {72n-ds+rr} 0 {74n-ds} 0 {74n-ds+rr} {vdd})
SBL7 BL7 sbl7 swc 0 xcsw
VBL7 sbl7 0 PWL(0 {vdd} {76n-ds} {vdd} {76n-ds+rr} 0 {78n-ds} 0 {78n-ds+rr} {vdd} {80n-ds} {vdd} {80n-ds+rr} 0 {82n-ds} 0 {82n-ds+rr} {vdd} {84n-ds} {vdd} {84n-ds+rr} {vdd-0.2} {85n-ds} {vdd-0.2} {85n-ds+rr} {vdd})
SBL8 BL8 sbl8 swc 0 xcsw
VBL8 sbl8 0 PWL(0 {vdd} {72n-ds} {vdd} {72n-ds+rr} 0 {74n-ds} 0 {74n-ds+rr} {vdd})
SBL9 BL9 sbl9 swc 0 xcsw
VBL9 sbl9 0 PWL(0 {vdd} {76n-ds} {vdd} {76n-ds+rr} 0 {78n-ds} 0 {78n-ds+rr} {vdd})
SBL10 BL10 sbl10 swc 0 xcsw
VBL10 sbl10 0 PWL(0 {vdd} {72n-ds} {vdd} {72n-ds+rr} 0 {74n-ds} 0 {74n-ds+rr} {vdd})
SBL11 BL11 sbl11 swc 0 xcsw
VBL11 sbl11 0 PWL(0 {vdd} {76n-ds} {vdd} {76n-ds+rr} 0 {78n-ds} 0 {78n-ds+rr} {vdd})
SBL12 BL12 sbl12 swc 0 xcsw
VBL12 sbl12 0 PWL(0 {vdd} {72n-ds} {vdd} {72n-ds+rr} 0 {74n-ds} 0 {74n-ds+rr} {vdd})
SBL13 BL13 sbl13 swc 0 xcsw
VBL13 sbl13 0 PWL(0 {vdd} {76n-ds} {vdd} {76n-ds+rr} 0 {78n-ds} 0 {78n-ds+rr} {vdd})
SBL14 BL14 sbl14 swc 0 xcsw
VBL14 sbl14 0 PWL(0 {vdd} {72n-ds} {vdd} {72n-ds+rr} 0 {74n-ds} 0 {74n-ds+rr} {vdd})
SBL15 BL15 sbl15 swc 0 xcsw
VBL15 sbl15 0 PWL(0 {vdd} {76n-ds} {vdd} {76n-ds+rr} 0 {78n-ds} 0 {78n-ds+rr} {vdd})
SBLB0 BLB0 sblb0 swc 0 xcsw
VBLB0 sblb0 0 PWL(0 {vdd} {72n-ds} {vdd} {72n-ds+rr} 0 {74n-ds} 0 {74n-ds+rr} {vdd})
SBLB1 BLB1 sblb1 swc 0 xcsw
VBLB1 sblb1 0 PWL(0 {vdd} {76n-ds} {vdd} {76n-ds+rr} 0 {78n-ds} 0 {78n-ds+rr} {vdd})
SBLB2 BLB2 sblb2 swc 0 xcsw
VBLB2 sblb2 0 PWL(0 {vdd} {72n-ds} {vdd} {72n-ds+rr} 0 {74n-ds} 0 {74n-ds+rr} {vdd})
SBLB3 BLB3 sblb3 swc 0 xcsw
VBLB3 sblb3 0 PWL(0 {vdd} {76n-ds} {vdd} {76n-ds+rr} 0 {78n-ds} 0 {78n-ds+rr} {vdd})
SBLB4 BLB4 sblb4 swc 0 xcsw
VBLB4 sblb4 0 PWL(0 {vdd} {72n-ds} {vdd} {72n-ds+rr} 0 {74n-ds} 0 {74n-ds+rr} {vdd})
SBLB5 BLB5 sblb5 swc 0 xcsw
VBLB5 sblb5 0 PWL(0 {vdd} {76n-ds} {vdd} {76n-ds+rr} 0 {78n-ds} 0 {78n-ds+rr} {vdd})
SBLB6 BLB6 sblb6 swc 0 xcsw
VBLB6 sblb6 0 PWL(0 {vdd} {72n-ds} {vdd} {72n-ds+rr} 0 {74n-ds} 0 {74n-ds+rr} {vdd})
SBLB7 BLB7 sblb7 swc 0 xcsw
VBLB7 sblb7 0 PWL(0 {vdd} {76n-ds} {vdd} {76n-ds+rr} 0 {78n-ds} 0 {78n-ds+rr} {vdd})
SBLB8 BLB8 sblb8 swc 0 xcsw
VBLB8 sblb8 0 PWL(0 {vdd} {72n-ds} {vdd} {72n-ds+rr} 0 {74n-ds} 0 {74n-ds+rr} {vdd})
SBLB9 BLB9 sblb9 swc 0 xcsw
VBLB9 sblb9 0 PWL(0 {vdd} {76n-ds} {vdd} {76n-ds+rr} 0 {78n-ds} 0 {78n-ds+rr} {vdd})
SBLB10 BLB10 sblb10 swc 0 xcsw
VBLB10 sblb10 0 PWL(0 {vdd} {72n-ds} {vdd} {72n-ds+rr} 0 {74n-ds} 0 {74n-ds+rr} {vdd})
SBLB11 BLB11 sblb11 swc 0 xcsw
VBLB11 sblb11 0 PWL(0 {vdd} {76n-ds} {vdd} {76n-ds+rr} 0 {78n-ds} 0 {78n-ds+rr} {vdd})
SBLB12 BLB12 sblb12 swc 0 xcsw
VBLB12 sblb12 0 PWL(0 {vdd} {72n-ds} {vdd} {72n-ds+rr} 0 {74n-ds} 0 {74n-ds+rr} {vdd})
SBLB13 BLB13 sblb13 swc 0 xcsw
VBLB13 sblb13 0 PWL(0 {vdd} {76n-ds} {vdd} {76n-ds+rr} 0 {78n-ds} 0 {78n-ds+rr} {vdd})
SBLB14 BLB14 sblb14 swc 0 xcsw
VBLB14 sblb14 0 PWL(0 {vdd} {72n-ds} {vdd} {72n-ds+rr} 0 {74n-ds} 0 {74n-ds+rr} {vdd})
SBLB15 BLB15 sblb15 swc 0 xcsw
VBLB15 sblb15 0 PWL(0 {vdd} {76n-ds} {vdd} {76n-ds+rr} 0 {78n-ds} 0 {78n-ds+rr} {vdd})
* every tile cell stores 0 on the BL side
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
* the trapezoidal method (ngspice's default), whose own rule the charge integrals below repeat, at a largest step of
* 50 ps: with gear and 1 ns steps the integrals of the pin currents read 24 % high (WL0 32 fF against 25.7)
.options klu
.control
save i(vt) i(vpcb) i(vwe) i(vrst) i(vrstb) i(vsae) v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7)
save v(qb8) v(qb9) v(qb10) v(qb11) v(qb12) v(qb13) v(qb14) v(qb15)
save i(vwl0) i(vwl1) i(vwl2) i(vwl3) i(vwl4) i(vwl5) i(vwl6) i(vwl7) i(vwl8) i(vwl9) i(vwl10) i(vwl11) i(vwl12) i(vwl13) i(vwl14) i(vwl15)
save i(vd0) i(vd1) i(vd2) i(vd3) i(vd4) i(vd5) i(vd6) i(vd7) i(vd8) i(vd9) i(vd10) i(vd11) i(vd12) i(vd13) i(vd14) i(vd15)
save i(vbl0) i(vbl1) i(vbl2) i(vbl3) i(vbl4) i(vbl5) i(vbl6) i(vbl7) i(vbl8) i(vbl9) i(vbl10) i(vbl11) i(vbl12) i(vbl13) i(vbl14) i(vbl15)
save i(vblb0) i(vblb1) i(vblb2) i(vblb3) i(vblb4) i(vblb5) i(vblb6) i(vblb7) i(vblb8) i(vblb9) i(vblb10) i(vblb11) i(vblb12) i(vblb13) i(vblb14) i(vblb15)
if short eq 0
  tran 20p 110n 0 50p
else
  tran 20p $&tstop 0 50p
end
* C of source V: the charge over [t - 50 ps, t + 1.4 ns] (the ramp at t) and over the same window 1.5 ns later (the
* ramp back), |Q1| + |Q2| over twice the swing
let w = 1.45e-9
let j = 0
while j lt 16
  set js = "$&j"
  let t1 = 2e-9 + 3e-9*(j % 2) - 50e-12
  let t2 = t1 + 1.5e-9
  let t1b = t1 + w
  let t2b = t2 + w
  meas tran qa integ i(vwl{$js}) from=$&t1 to=$&t1b
  meas tran qb integ i(vwl{$js}) from=$&t2 to=$&t2b
  let x = 1e15*(abs(qa) + abs(qb))/(2*vdd)
  echo "XC c_wl{$js}_ff $&x"
  if (short eq 0) | (j lt 2)
    let t1 = 8e-9 + 3e-9*j - 50e-12
    let t2 = t1 + 1.5e-9
    let t1b = t1 + w
    let t2b = t2 + w
    meas tran qa integ i(vd{$js}) from=$&t1 to=$&t1b
    meas tran qb integ i(vd{$js}) from=$&t2 to=$&t2b
    let x = 1e15*(abs(qa) + abs(qb))/(2*vdd)
    echo "XC c_d{$js}_ff $&x"
  end
  let j = j + 1
end
let ts = vector(5)
let ts[0] = 56e-9 - ds
let ts[1] = 59e-9 - ds
let ts[2] = 62e-9 - ds
let ts[3] = 65e-9 - ds
let ts[4] = 68e-9 - ds
let k = 0
foreach nm pcb we rst rstb sae
  set src = "v$nm"
  let t1 = ts[k] - 50e-12
  let t2 = t1 + 1.5e-9
  let t1b = t1 + w
  let t2b = t2 + w
  meas tran qa integ i($src) from=$&t1 to=$&t1b
  meas tran qb integ i($src) from=$&t2 to=$&t2b
  let x = 1e15*(abs(qa) + abs(qb))/(2*vdd)
  echo "XC c_{$nm}_ff $&x"
  let k = k + 1
end
* bitlines (2 ns apart, windows of 1.9 ns: full rail and a larger load)
let w = 1.9e-9
let j = 0
while j lt 16
  set js = "$&j"
  if j % 2 eq 0
    let ta = 72e-9 - ds - 50e-12
  else
    let ta = 76e-9 - ds - 50e-12
  end
  let tb = ta
  let ta2 = ta + 2e-9
  let tb2 = tb + 2e-9
  let tae = ta + w
  let ta2e = ta2 + w
  let tbe = tb + w
  let tb2e = tb2 + w
  meas tran qa integ i(vbl{$js}) from=$&ta to=$&tae
  meas tran qb integ i(vbl{$js}) from=$&ta2 to=$&ta2e
  let x = 1e15*(abs(qa) + abs(qb))/(2*vdd)
  echo "XC c_bl{$js}_ff $&x"
  meas tran qa integ i(vblb{$js}) from=$&tb to=$&tbe
  meas tran qb integ i(vblb{$js}) from=$&tb2 to=$&tb2e
  let x = 1e15*(abs(qa) + abs(qb))/(2*vdd)
  echo "XC c_blb{$js}_ff $&x"
* (the short form: the even columns alone)
  let j = j + 1 + short
end
* the short form ends here
if short eq 0
  let ta = 80e-9 - 50e-12
  let tae = ta + w
  let ta2 = 82e-9 - 50e-12
  let ta2e = ta2 + w
  meas tran qa integ i(vbl7) from=$&ta to=$&tae
  meas tran qb integ i(vbl7) from=$&ta2 to=$&ta2e
  let x = 1e15*(abs(qa) + abs(qb))/(2*vdd)
  echo "XC c_bl7_alone_ff $&x"
  let ta = 84e-9 - 50e-12
  let tae = ta + 0.95e-9
  let ta2 = 85e-9 - 50e-12
  let ta2e = ta2 + 1.4e-9
  meas tran qa integ i(vbl7) from=$&ta to=$&tae
  meas tran qb integ i(vbl7) from=$&ta2 to=$&ta2e
  let x = 1e15*(abs(qa) + abs(qb))/(2*0.2)
  echo "XC c_bl7_small_ff $&x"
  * static power: reset (settled, 88-90 ns), released (settled, 105-110 ns)
  meas tran qr integ i(vt) from=88e-9 to=90e-9
  let x = 1e6*(-vdd*qr/2e-9)
  echo "XC p_rst_uw $&x"
  meas tran qr integ i(vt) from=105e-9 to=110e-9
  let x = 1e6*(-vdd*qr/5e-9)
  echo "XC p_rel_uw $&x"
  let m = 0
  let j = 0
  while j lt 16
    set js = "$&j"
    meas tran q find v(qb{$js}) at=110e-9
    if q gt m
      let m = q
    end
    let j = j + 1
  end
  echo "XC qb_rel_max $&m"
  let n = length(time)
  echo "XC n_points $&n"
end
.endc
.end
