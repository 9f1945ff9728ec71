* xcheck_lib_checks -- every timing check of views/lib/array16_<c>.lib by a just-inside / just-outside pair of reads,
* the read held further outside until it breaks (how pessimistic the check is), the other side of each setup check
* (which side breaks: setup or hold), and which input alone returns QB low (the RSTB -> QB arc): a second, independent
* simulation (issue 20; nothing shared with the project's benches or flow/bench.tcl) on two columns of 128 EXTRACTED
* bitcells (the check is the column's: the same cells, precharge, write driver and amplifier the tile repeats).
* Parameters from the Liberty file (tests/xcheck_liberty.tcl -params LIB): p_rst (RST min_pulse_width_high, RSTB
*  min_pulse_width_low, RSTB hold_rising to RST), p_rw (RSTB setup_rising to WL<i>), p_pw (PCB setup_rising to WL<i>),
*  p_wl (WL<i> min_pulse_width_high), tr_c (the edges: ideal ramps of tr_c / 0.8).
* Columns A and B share the read word line wlr, the write word line wlw, PCB, RST, RSTB, WE; each: the read cell, the
*  write cell and 126 more extracted bitcells (m=126, word line at VSS, storing 1 on the BL side), the extracted
*  precharge, write driver (D at VSS: it writes 0, BL to 0 V), NSR-SA on BL and latch SA (SAE low). A's read cell stores
*  0 (QB must rise), B's stores 1 (QB must stay low).
* From the operating point released (RST low, RSTB high, precharge on), every cycle (42 of them, T<c> its start)
*  first writes 0 into the write cells with the precharge off (WE
*  T+0.2-2.6 ns, wlw T+0.4-2.4 ns: both bitlines to 0 V, the hardest restore), then at C<c> = T<c> + 3 ns the precharge
*  starts with the reset (RST rises, RSTB falls), the release at R<c> (RST falls, RSTB rises), WL rises at W<c> for p_wl,
*  PCB rises p_pw before it, the next cycle 3.5 ns after WL falls; one figure varies per cycle, the others at the library's:
*   rstb_setup  R -> W = f x p_rw          f = 1.05 (inside), 0.95 (outside), 0.5, 0.2, -0.2, -1, -1.6 (RSTB after WL), 2 (earlier)
*   pcb_setup   PCB rise -> W = f x p_pw   f = 1.05, 0.95, 0, -2, -5, -10, -25 (PCB after WL), 10 (earlier)
*   rstb_hold   C -> R = f x p_rst          f = 1.05, 0.95, 0.5, 0.2, 0.05, 0.01, 1.5 (later)
*   rst_width   RST rises (1 - f) p_rst after C (high f x p_rst)          f = 1.05, 0.95, 0.5, 0.2, 0.05, 0.01, 0 (never)
*   rstb_width  RSTB falls (1 - f) p_rst after C (low f x p_rst)          f = 1.05, 0.95, 0.5, 0.2, 0.05, 0.01
*   wl_width    WL high f x p_wl                                          f = 1.05, 0.95, 0.5, 0.2, 0.1, 0.05
* A read is right when QB(A) was below 10 % at the WL rise and passed VDD/2 within p_wl of WL 50 %, QB(B) stayed below
*  VDD/2 from the release (or the WL rise, if earlier) to the next cycle, and both read cells kept their data.
* Then three attribution cycles: a normal read (QB(A) high), and 3 ns later (X<a>) ONE input moves alone for 3 ns:
*  rstb_alone (RSTB falls, RST low, PCB high), rst_alone (RST rises, RSTB high), pcb_alone (PCB falls, released).
* Figures (XC name value): chk_<check>_<i>_ok (1 right, 0 wrong) for value i of the list above (0 = just inside,
*  1 = just outside), with the times measured at 50 % (ps): chk_<check>_<i>_rw (RSTB rise -> WL rise), _pw (PCB rise ->
*  WL rise), _hold (RST rise -> RSTB rise), _rsth (RST high; 0 if it never rose), _rstbl (RSTB low), _wlh (WL high);
*  attr_<input>_read (1 if QB(A) was high before the input moved), attr_<input>_qbfall (1 if QB(A) fell below 10 %
*  within the 3 ns the input alone moved).
* xcheck cells: bitcell precharge wdrv nsrsa latchsa
* xcheck budget: points=22000
.param rn={tr_c/0.8}
VT vt 0 {vdd}
VX vx 0 {vdd}
XCA bla blba wlr vt 0 bitcell
XWA bla blba wlw vt 0 bitcell
XMA bla blba 0 vx 0 bitcell m=126
XPA bla blba pcb vt precharge
XDA bla blba 0 we vt 0 wdrv
XSA bla rst rstb qba vt 0 nsrsa
XLA bla blba 0 qa vt 0 latchsa
XCB blb blbb wlr vt 0 bitcell
XWB blb blbb wlw vt 0 bitcell
XMB blb blbb 0 vx 0 bitcell m=126
XPB blb blbb pcb vt precharge
XDB blb blbb 0 we vt 0 wdrv
XSB blb rst rstb qbb vt 0 nsrsa
XLB blb blbb 0 qb vt 0 latchsa
.ic v(xca.q.n0)=0 v(xca.qb)={vdd} v(xcb.q.n0)={vdd} v(xcb.qb)=0
.ic v(xwa.q.n0)=0 v(xwa.qb)={vdd} v(xwb.q.n0)=0 v(xwb.qb)={vdd}
.ic v(xma.q.n0)={vdd} v(xma.qb)=0 v(xmb.q.n0)={vdd} v(xmb.qb)=0
* the cycles: write phase from T<c>, reset from C<c> = T<c> + 3 ns, release at C<c> + rel, WL rises rw later
.param T0=1n
.param C0={T0+3n} R0={C0+p_rst} W0={R0+(1.05*p_rw)} T1={W0+max(p_wl,0)+3.5n}
.param C1={T1+3n} R1={C1+p_rst} W1={R1+(0.95*p_rw)} T2={W1+max(p_wl,0)+3.5n}
.param C2={T2+3n} R2={C2+p_rst} W2={R2+(0.5*p_rw)} T3={W2+max(p_wl,0)+3.5n}
.param C3={T3+3n} R3={C3+p_rst} W3={R3+(0.2*p_rw)} T4={W3+max(p_wl,0)+3.5n}
.param C4={T4+3n} R4={C4+p_rst} W4={R4+(-0.2*p_rw)} T5={W4+max(p_wl,0)+3.5n}
.param C5={T5+3n} R5={C5+p_rst} W5={R5+(-1*p_rw)} T6={W5+max(p_wl,0)+3.5n}
.param C6={T6+3n} R6={C6+p_rst} W6={R6+(-1.6*p_rw)} T7={W6+max(p_wl,0)+3.5n}
.param C7={T7+3n} R7={C7+p_rst} W7={R7+(2*p_rw)} T8={W7+max(p_wl,0)+3.5n}
.param C8={T8+3n} R8={C8+p_rst} W8={R8+p_rw} T9={W8+max(p_wl,0)+3.5n}
.param C9={T9+3n} R9={C9+p_rst} W9={R9+p_rw} T10={W9+max(p_wl,0)+3.5n}
.param C10={T10+3n} R10={C10+p_rst} W10={R10+p_rw} T11={W10+max(p_wl,0)+3.5n}
.param C11={T11+3n} R11={C11+p_rst} W11={R11+p_rw} T12={W11+max(p_wl,0)+3.5n}
.param C12={T12+3n} R12={C12+p_rst} W12={R12+p_rw} T13={W12+max(p_wl,0)+3.5n}
.param C13={T13+3n} R13={C13+p_rst} W13={R13+p_rw} T14={W13+max(p_wl,0)+3.5n}
.param C14={T14+3n} R14={C14+p_rst} W14={R14+p_rw} T15={W14+max(p_wl,0)+3.5n}
.param C15={T15+3n} R15={C15+p_rst} W15={R15+p_rw} T16={W15+max(p_wl,0)+3.5n}
.param C16={T16+3n} R16={C16+(1.05*p_rst)} W16={R16+p_rw} T17={W16+max(p_wl,0)+3.5n}
.param C17={T17+3n} R17={C17+(0.95*p_rst)} W17={R17+p_rw} T18={W17+max(p_wl,0)+3.5n}
.param C18={T18+3n} R18={C18+(0.5*p_rst)} W18={R18+p_rw} T19={W18+max(p_wl,0)+3.5n}
.param C19={T19+3n} R19={C19+(0.2*p_rst)} W19={R19+p_rw} T20={W19+max(p_wl,0)+3.5n}
.param C20={T20+3n} R20={C20+(0.05*p_rst)} W20={R20+p_rw} T21={W20+max(p_wl,0)+3.5n}
.param C21={T21+3n} R21={C21+(0.01*p_rst)} W21={R21+p_rw} T22={W21+max(p_wl,0)+3.5n}
.param C22={T22+3n} R22={C22+(1.5*p_rst)} W22={R22+p_rw} T23={W22+max(p_wl,0)+3.5n}
.param C23={T23+3n} R23={C23+p_rst} W23={R23+p_rw} T24={W23+max(p_wl,0)+3.5n}
.param C24={T24+3n} R24={C24+p_rst} W24={R24+p_rw} T25={W24+max(p_wl,0)+3.5n}
.param C25={T25+3n} R25={C25+p_rst} W25={R25+p_rw} T26={W25+max(p_wl,0)+3.5n}
.param C26={T26+3n} R26={C26+p_rst} W26={R26+p_rw} T27={W26+max(p_wl,0)+3.5n}
.param C27={T27+3n} R27={C27+p_rst} W27={R27+p_rw} T28={W27+max(p_wl,0)+3.5n}
.param C28={T28+3n} R28={C28+p_rst} W28={R28+p_rw} T29={W28+max(p_wl,0)+3.5n}
.param C29={T29+3n} R29={C29+p_rst} W29={R29+p_rw} T30={W29+max(p_wl,0)+3.5n}
.param C30={T30+3n} R30={C30+p_rst} W30={R30+p_rw} T31={W30+max(p_wl,0)+3.5n}
.param C31={T31+3n} R31={C31+p_rst} W31={R31+p_rw} T32={W31+max(p_wl,0)+3.5n}
.param C32={T32+3n} R32={C32+p_rst} W32={R32+p_rw} T33={W32+max(p_wl,0)+3.5n}
.param C33={T33+3n} R33={C33+p_rst} W33={R33+p_rw} T34={W33+max(p_wl,0)+3.5n}
.param C34={T34+3n} R34={C34+p_rst} W34={R34+p_rw} T35={W34+max(p_wl,0)+3.5n}
.param C35={T35+3n} R35={C35+p_rst} W35={R35+p_rw} T36={W35+max(p_wl,0)+3.5n}
.param C36={T36+3n} R36={C36+p_rst} W36={R36+p_rw} T37={W36+max((1.05*p_wl),0)+3.5n}
.param C37={T37+3n} R37={C37+p_rst} W37={R37+p_rw} T38={W37+max((0.95*p_wl),0)+3.5n}
.param C38={T38+3n} R38={C38+p_rst} W38={R38+p_rw} T39={W38+max((0.5*p_wl),0)+3.5n}
.param C39={T39+3n} R39={C39+p_rst} W39={R39+p_rw} T40={W39+max((0.2*p_wl),0)+3.5n}
.param C40={T40+3n} R40={C40+p_rst} W40={R40+p_rw} T41={W40+max((0.1*p_wl),0)+3.5n}
.param C41={T41+3n} R41={C41+p_rst} W41={R41+p_rw} T42={W41+max((0.05*p_wl),0)+3.5n}
* attribution cycles: a normal read from A<a>, then at X<a> one input alone moves; at Y<a> the normal reset resumes
.param A0={T42}
.param X0={A0+p_rst+p_rw+3.5n} Y0={X0+3n} A1={Y0+1n}
.param X1={A1+p_rst+p_rw+3.5n} Y1={X1+3n} A2={Y1+1n}
.param X2={A2+p_rst+p_rw+3.5n} Y2={X2+3n} A3={Y2+1n}
.param tend={A3+1n}
.csparam T0={T0} T1={T1} T2={T2} T3={T3} T4={T4} T5={T5} T6={T6} T7={T7} T8={T8} T9={T9} T10={T10} T11={T11}
.csparam T12={T12} T13={T13} T14={T14} T15={T15} T16={T16} T17={T17} T18={T18} T19={T19} T20={T20} T21={T21} T22={T22} T23={T23}
.csparam T24={T24} T25={T25} T26={T26} T27={T27} T28={T28} T29={T29} T30={T30} T31={T31} T32={T32} T33={T33} T34={T34} T35={T35}
.csparam T36={T36} T37={T37} T38={T38} T39={T39} T40={T40} T41={T41} T42={T42} C0={C0} C1={C1} C2={C2} C3={C3} C4={C4}
.csparam C5={C5} C6={C6} C7={C7} C8={C8} C9={C9} C10={C10} C11={C11} C12={C12} C13={C13} C14={C14} C15={C15} C16={C16}
.csparam C17={C17} C18={C18} C19={C19} C20={C20} C21={C21} C22={C22} C23={C23} C24={C24} C25={C25} C26={C26} C27={C27} C28={C28}
.csparam C29={C29} C30={C30} C31={C31} C32={C32} C33={C33} C34={C34} C35={C35} C36={C36} C37={C37} C38={C38} C39={C39} C40={C40}
.csparam C41={C41} R0={R0} R1={R1} R2={R2} R3={R3} R4={R4} R5={R5} R6={R6} R7={R7} R8={R8} R9={R9} R10={R10}
.csparam R11={R11} R12={R12} R13={R13} R14={R14} R15={R15} R16={R16} R17={R17} R18={R18} R19={R19} R20={R20} R21={R21} R22={R22}
.csparam R23={R23} R24={R24} R25={R25} R26={R26} R27={R27} R28={R28} R29={R29} R30={R30} R31={R31} R32={R32} R33={R33} R34={R34}
.csparam R35={R35} R36={R36} R37={R37} R38={R38} R39={R39} R40={R40} R41={R41} W0={W0} W1={W1} W2={W2} W3={W3} W4={W4}
.csparam W5={W5} W6={W6} W7={W7} W8={W8} W9={W9} W10={W10} W11={W11} W12={W12} W13={W13} W14={W14} W15={W15} W16={W16}
.csparam W17={W17} W18={W18} W19={W19} W20={W20} W21={W21} W22={W22} W23={W23} W24={W24} W25={W25} W26={W26} W27={W27} W28={W28}
.csparam W29={W29} W30={W30} W31={W31} W32={W32} W33={W33} W34={W34} W35={W35} W36={W36} W37={W37} W38={W38} W39={W39} W40={W40}
.csparam W41={W41}
.csparam A0={A0} A1={A1} A2={A2} A3={A3} X0={X0} X1={X1} X2={X2} Y0={Y0} Y1={Y1} Y2={Y2} tend={tend}
VPCB pcb 0 PWL(0 0
+ {0.5n} 0 {0.5n+rn} {vdd}
+ {C0} {vdd} {C0+rn} 0
+ {W0-p_pw} 0 {W0-p_pw+rn} {vdd}
+ {C1} {vdd} {C1+rn} 0
+ {W1-p_pw} 0 {W1-p_pw+rn} {vdd}
+ {C2} {vdd} {C2+rn} 0
+ {W2-p_pw} 0 {W2-p_pw+rn} {vdd}
+ {C3} {vdd} {C3+rn} 0
+ {W3-p_pw} 0 {W3-p_pw+rn} {vdd}
+ {C4} {vdd} {C4+rn} 0
+ {W4-p_pw} 0 {W4-p_pw+rn} {vdd}
+ {C5} {vdd} {C5+rn} 0
+ {W5-p_pw} 0 {W5-p_pw+rn} {vdd}
+ {C6} {vdd} {C6+rn} 0
+ {W6-p_pw} 0 {W6-p_pw+rn} {vdd}
+ {C7} {vdd} {C7+rn} 0
+ {W7-p_pw} 0 {W7-p_pw+rn} {vdd}
+ {C8} {vdd} {C8+rn} 0
+ {W8-(1.05*p_pw)} 0 {W8-(1.05*p_pw)+rn} {vdd}
+ {C9} {vdd} {C9+rn} 0
+ {W9-(0.95*p_pw)} 0 {W9-(0.95*p_pw)+rn} {vdd}
+ {C10} {vdd} {C10+rn} 0
+ {W10-(0*p_pw)} 0 {W10-(0*p_pw)+rn} {vdd}
+ {C11} {vdd} {C11+rn} 0
+ {W11-(-2*p_pw)} 0 {W11-(-2*p_pw)+rn} {vdd}
+ {C12} {vdd} {C12+rn} 0
+ {W12-(-5*p_pw)} 0 {W12-(-5*p_pw)+rn} {vdd}
+ {C13} {vdd} {C13+rn} 0
+ {W13-(-10*p_pw)} 0 {W13-(-10*p_pw)+rn} {vdd}
+ {C14} {vdd} {C14+rn} 0
+ {W14-(-25*p_pw)} 0 {W14-(-25*p_pw)+rn} {vdd}
+ {C15} {vdd} {C15+rn} 0
+ {W15-(10*p_pw)} 0 {W15-(10*p_pw)+rn} {vdd}
+ {C16} {vdd} {C16+rn} 0
+ {W16-p_pw} 0 {W16-p_pw+rn} {vdd}
+ {C17} {vdd} {C17+rn} 0
+ {W17-p_pw} 0 {W17-p_pw+rn} {vdd}
+ {C18} {vdd} {C18+rn} 0
+ {W18-p_pw} 0 {W18-p_pw+rn} {vdd}
+ {C19} {vdd} {C19+rn} 0
+ {W19-p_pw} 0 {W19-p_pw+rn} {vdd}
+ {C20} {vdd} {C20+rn} 0
+ {W20-p_pw} 0 {W20-p_pw+rn} {vdd}
+ {C21} {vdd} {C21+rn} 0
+ {W21-p_pw} 0 {W21-p_pw+rn} {vdd}
+ {C22} {vdd} {C22+rn} 0
+ {W22-p_pw} 0 {W22-p_pw+rn} {vdd}
+ {C23} {vdd} {C23+rn} 0
+ {W23-p_pw} 0 {W23-p_pw+rn} {vdd}
+ {C24} {vdd} {C24+rn} 0
+ {W24-p_pw} 0 {W24-p_pw+rn} {vdd}
+ {C25} {vdd} {C25+rn} 0
+ {W25-p_pw} 0 {W25-p_pw+rn} {vdd}
+ {C26} {vdd} {C26+rn} 0
+ {W26-p_pw} 0 {W26-p_pw+rn} {vdd}
+ {C27} {vdd} {C27+rn} 0
+ {W27-p_pw} 0 {W27-p_pw+rn} {vdd}
+ {C28} {vdd} {C28+rn} 0
+ {W28-p_pw} 0 {W28-p_pw+rn} {vdd}
+ {C29} {vdd} {C29+rn} 0
+ {W29-p_pw} 0 {W29-p_pw+rn} {vdd}
+ {C30} {vdd} {C30+rn} 0
+ {W30-p_pw} 0 {W30-p_pw+rn} {vdd}
+ {C31} {vdd} {C31+rn} 0
+ {W31-p_pw} 0 {W31-p_pw+rn} {vdd}
+ {C32} {vdd} {C32+rn} 0
+ {W32-p_pw} 0 {W32-p_pw+rn} {vdd}
+ {C33} {vdd} {C33+rn} 0
+ {W33-p_pw} 0 {W33-p_pw+rn} {vdd}
+ {C34} {vdd} {C34+rn} 0
+ {W34-p_pw} 0 {W34-p_pw+rn} {vdd}
+ {C35} {vdd} {C35+rn} 0
+ {W35-p_pw} 0 {W35-p_pw+rn} {vdd}
+ {C36} {vdd} {C36+rn} 0
+ {W36-p_pw} 0 {W36-p_pw+rn} {vdd}
+ {C37} {vdd} {C37+rn} 0
+ {W37-p_pw} 0 {W37-p_pw+rn} {vdd}
+ {C38} {vdd} {C38+rn} 0
+ {W38-p_pw} 0 {W38-p_pw+rn} {vdd}
+ {C39} {vdd} {C39+rn} 0
+ {W39-p_pw} 0 {W39-p_pw+rn} {vdd}
+ {C40} {vdd} {C40+rn} 0
+ {W40-p_pw} 0 {W40-p_pw+rn} {vdd}
+ {C41} {vdd} {C41+rn} 0
+ {W41-p_pw} 0 {W41-p_pw+rn} {vdd}
+ {A0} {vdd} {A0+rn} 0
+ {A0+p_rst+p_rw-p_pw} 0 {A0+p_rst+p_rw-p_pw+rn} {vdd}
+ {A1} {vdd} {A1+rn} 0
+ {A1+p_rst+p_rw-p_pw} 0 {A1+p_rst+p_rw-p_pw+rn} {vdd}
+ {A2} {vdd} {A2+rn} 0
+ {A2+p_rst+p_rw-p_pw} 0 {A2+p_rst+p_rw-p_pw+rn} {vdd}
+ {X2} {vdd} {X2+rn} 0
+ {Y2} 0 {Y2+rn} {vdd}
+ {A3} {vdd} {A3+rn} 0)
VRST rst 0 PWL(0 0
+ {C0+0} 0 {C0+0+rn} {vdd}
+ {R0} {vdd} {R0+rn} 0
+ {C1+0} 0 {C1+0+rn} {vdd}
+ {R1} {vdd} {R1+rn} 0
+ {C2+0} 0 {C2+0+rn} {vdd}
+ {R2} {vdd} {R2+rn} 0
+ {C3+0} 0 {C3+0+rn} {vdd}
+ {R3} {vdd} {R3+rn} 0
+ {C4+0} 0 {C4+0+rn} {vdd}
+ {R4} {vdd} {R4+rn} 0
+ {C5+0} 0 {C5+0+rn} {vdd}
+ {R5} {vdd} {R5+rn} 0
+ {C6+0} 0 {C6+0+rn} {vdd}
+ {R6} {vdd} {R6+rn} 0
+ {C7+0} 0 {C7+0+rn} {vdd}
+ {R7} {vdd} {R7+rn} 0
+ {C8+0} 0 {C8+0+rn} {vdd}
+ {R8} {vdd} {R8+rn} 0
+ {C9+0} 0 {C9+0+rn} {vdd}
+ {R9} {vdd} {R9+rn} 0
+ {C10+0} 0 {C10+0+rn} {vdd}
+ {R10} {vdd} {R10+rn} 0
+ {C11+0} 0 {C11+0+rn} {vdd}
+ {R11} {vdd} {R11+rn} 0
+ {C12+0} 0 {C12+0+rn} {vdd}
+ {R12} {vdd} {R12+rn} 0
+ {C13+0} 0 {C13+0+rn} {vdd}
+ {R13} {vdd} {R13+rn} 0
+ {C14+0} 0 {C14+0+rn} {vdd}
+ {R14} {vdd} {R14+rn} 0
+ {C15+0} 0 {C15+0+rn} {vdd}
+ {R15} {vdd} {R15+rn} 0
+ {C16+0} 0 {C16+0+rn} {vdd}
+ {R16} {vdd} {R16+rn} 0
+ {C17+0} 0 {C17+0+rn} {vdd}
+ {R17} {vdd} {R17+rn} 0
+ {C18+0} 0 {C18+0+rn} {vdd}
+ {R18} {vdd} {R18+rn} 0
+ {C19+0} 0 {C19+0+rn} {vdd}
+ {R19} {vdd} {R19+rn} 0
+ {C20+0} 0 {C20+0+rn} {vdd}
+ {R20} {vdd} {R20+rn} 0
+ {C21+0} 0 {C21+0+rn} {vdd}
+ {R21} {vdd} {R21+rn} 0
+ {C22+0} 0 {C22+0+rn} {vdd}
+ {R22} {vdd} {R22+rn} 0
+ {C23+(-0.05*p_rst)} 0 {C23+(-0.05*p_rst)+rn} {vdd}
+ {R23} {vdd} {R23+rn} 0
+ {C24+(0.05*p_rst)} 0 {C24+(0.05*p_rst)+rn} {vdd}
+ {R24} {vdd} {R24+rn} 0
+ {C25+(0.5*p_rst)} 0 {C25+(0.5*p_rst)+rn} {vdd}
+ {R25} {vdd} {R25+rn} 0
+ {C26+(0.8*p_rst)} 0 {C26+(0.8*p_rst)+rn} {vdd}
+ {R26} {vdd} {R26+rn} 0
+ {C27+(0.95*p_rst)} 0 {C27+(0.95*p_rst)+rn} {vdd}
+ {R27} {vdd} {R27+rn} 0
+ {C28+(0.99*p_rst)} 0 {C28+(0.99*p_rst)+rn} {vdd}
+ {R28} {vdd} {R28+rn} 0
+ {C30+0} 0 {C30+0+rn} {vdd}
+ {R30} {vdd} {R30+rn} 0
+ {C31+0} 0 {C31+0+rn} {vdd}
+ {R31} {vdd} {R31+rn} 0
+ {C32+0} 0 {C32+0+rn} {vdd}
+ {R32} {vdd} {R32+rn} 0
+ {C33+0} 0 {C33+0+rn} {vdd}
+ {R33} {vdd} {R33+rn} 0
+ {C34+0} 0 {C34+0+rn} {vdd}
+ {R34} {vdd} {R34+rn} 0
+ {C35+0} 0 {C35+0+rn} {vdd}
+ {R35} {vdd} {R35+rn} 0
+ {C36+0} 0 {C36+0+rn} {vdd}
+ {R36} {vdd} {R36+rn} 0
+ {C37+0} 0 {C37+0+rn} {vdd}
+ {R37} {vdd} {R37+rn} 0
+ {C38+0} 0 {C38+0+rn} {vdd}
+ {R38} {vdd} {R38+rn} 0
+ {C39+0} 0 {C39+0+rn} {vdd}
+ {R39} {vdd} {R39+rn} 0
+ {C40+0} 0 {C40+0+rn} {vdd}
+ {R40} {vdd} {R40+rn} 0
+ {C41+0} 0 {C41+0+rn} {vdd}
+ {R41} {vdd} {R41+rn} 0
+ {A0} 0 {A0+rn} {vdd}
+ {A0+p_rst} {vdd} {A0+p_rst+rn} 0
+ {A1} 0 {A1+rn} {vdd}
+ {A1+p_rst} {vdd} {A1+p_rst+rn} 0
+ {X1} 0 {X1+rn} {vdd}
+ {Y1} {vdd} {Y1+rn} 0
+ {A2} 0 {A2+rn} {vdd}
+ {A2+p_rst} {vdd} {A2+p_rst+rn} 0
+ {A3} 0 {A3+rn} {vdd})
VRSTB rstb 0 PWL(0 {vdd}
+ {C0+0} {vdd} {C0+0+rn} 0
+ {R0} 0 {R0+rn} {vdd}
+ {C1+0} {vdd} {C1+0+rn} 0
+ {R1} 0 {R1+rn} {vdd}
+ {C2+0} {vdd} {C2+0+rn} 0
+ {R2} 0 {R2+rn} {vdd}
+ {C3+0} {vdd} {C3+0+rn} 0
+ {R3} 0 {R3+rn} {vdd}
+ {C4+0} {vdd} {C4+0+rn} 0
+ {R4} 0 {R4+rn} {vdd}
+ {C5+0} {vdd} {C5+0+rn} 0
+ {R5} 0 {R5+rn} {vdd}
+ {C6+0} {vdd} {C6+0+rn} 0
+ {R6} 0 {R6+rn} {vdd}
+ {C7+0} {vdd} {C7+0+rn} 0
+ {R7} 0 {R7+rn} {vdd}
+ {C8+0} {vdd} {C8+0+rn} 0
+ {R8} 0 {R8+rn} {vdd}
+ {C9+0} {vdd} {C9+0+rn} 0
+ {R9} 0 {R9+rn} {vdd}
+ {C10+0} {vdd} {C10+0+rn} 0
+ {R10} 0 {R10+rn} {vdd}
+ {C11+0} {vdd} {C11+0+rn} 0
+ {R11} 0 {R11+rn} {vdd}
+ {C12+0} {vdd} {C12+0+rn} 0
+ {R12} 0 {R12+rn} {vdd}
+ {C13+0} {vdd} {C13+0+rn} 0
+ {R13} 0 {R13+rn} {vdd}
+ {C14+0} {vdd} {C14+0+rn} 0
+ {R14} 0 {R14+rn} {vdd}
+ {C15+0} {vdd} {C15+0+rn} 0
+ {R15} 0 {R15+rn} {vdd}
+ {C16+0} {vdd} {C16+0+rn} 0
+ {R16} 0 {R16+rn} {vdd}
+ {C17+0} {vdd} {C17+0+rn} 0
+ {R17} 0 {R17+rn} {vdd}
+ {C18+0} {vdd} {C18+0+rn} 0
+ {R18} 0 {R18+rn} {vdd}
+ {C19+0} {vdd} {C19+0+rn} 0
+ {R19} 0 {R19+rn} {vdd}
+ {C20+0} {vdd} {C20+0+rn} 0
+ {R20} 0 {R20+rn} {vdd}
+ {C21+0} {vdd} {C21+0+rn} 0
+ {R21} 0 {R21+rn} {vdd}
+ {C22+0} {vdd} {C22+0+rn} 0
+ {R22} 0 {R22+rn} {vdd}
+ {C23+0} {vdd} {C23+0+rn} 0
+ {R23} 0 {R23+rn} {vdd}
+ {C24+0} {vdd} {C24+0+rn} 0
+ {R24} 0 {R24+rn} {vdd}
+ {C25+0} {vdd} {C25+0+rn} 0
+ {R25} 0 {R25+rn} {vdd}
+ {C26+0} {vdd} {C26+0+rn} 0
+ {R26} 0 {R26+rn} {vdd}
+ {C27+0} {vdd} {C27+0+rn} 0
+ {R27} 0 {R27+rn} {vdd}
+ {C28+0} {vdd} {C28+0+rn} 0
+ {R28} 0 {R28+rn} {vdd}
+ {C29+0} {vdd} {C29+0+rn} 0
+ {R29} 0 {R29+rn} {vdd}
+ {C30+(-0.05*p_rst)} {vdd} {C30+(-0.05*p_rst)+rn} 0
+ {R30} 0 {R30+rn} {vdd}
+ {C31+(0.05*p_rst)} {vdd} {C31+(0.05*p_rst)+rn} 0
+ {R31} 0 {R31+rn} {vdd}
+ {C32+(0.5*p_rst)} {vdd} {C32+(0.5*p_rst)+rn} 0
+ {R32} 0 {R32+rn} {vdd}
+ {C33+(0.8*p_rst)} {vdd} {C33+(0.8*p_rst)+rn} 0
+ {R33} 0 {R33+rn} {vdd}
+ {C34+(0.95*p_rst)} {vdd} {C34+(0.95*p_rst)+rn} 0
+ {R34} 0 {R34+rn} {vdd}
+ {C35+(0.99*p_rst)} {vdd} {C35+(0.99*p_rst)+rn} 0
+ {R35} 0 {R35+rn} {vdd}
+ {C36+0} {vdd} {C36+0+rn} 0
+ {R36} 0 {R36+rn} {vdd}
+ {C37+0} {vdd} {C37+0+rn} 0
+ {R37} 0 {R37+rn} {vdd}
+ {C38+0} {vdd} {C38+0+rn} 0
+ {R38} 0 {R38+rn} {vdd}
+ {C39+0} {vdd} {C39+0+rn} 0
+ {R39} 0 {R39+rn} {vdd}
+ {C40+0} {vdd} {C40+0+rn} 0
+ {R40} 0 {R40+rn} {vdd}
+ {C41+0} {vdd} {C41+0+rn} 0
+ {R41} 0 {R41+rn} {vdd}
+ {A0} {vdd} {A0+rn} 0
+ {A0+p_rst} 0 {A0+p_rst+rn} {vdd}
+ {X0} {vdd} {X0+rn} 0
+ {Y0} 0 {Y0+rn} {vdd}
+ {A1} {vdd} {A1+rn} 0
+ {A1+p_rst} 0 {A1+p_rst+rn} {vdd}
+ {A2} {vdd} {A2+rn} 0
+ {A2+p_rst} 0 {A2+p_rst+rn} {vdd}
+ {A3} {vdd} {A3+rn} 0)
VWLR wlr 0 PWL(0 0
+ {W0} 0 {W0+rn} {vdd}
+ {W0+p_wl} {vdd} {W0+p_wl+rn} 0
+ {W1} 0 {W1+rn} {vdd}
+ {W1+p_wl} {vdd} {W1+p_wl+rn} 0
+ {W2} 0 {W2+rn} {vdd}
+ {W2+p_wl} {vdd} {W2+p_wl+rn} 0
+ {W3} 0 {W3+rn} {vdd}
+ {W3+p_wl} {vdd} {W3+p_wl+rn} 0
+ {W4} 0 {W4+rn} {vdd}
+ {W4+p_wl} {vdd} {W4+p_wl+rn} 0
+ {W5} 0 {W5+rn} {vdd}
+ {W5+p_wl} {vdd} {W5+p_wl+rn} 0
+ {W6} 0 {W6+rn} {vdd}
+ {W6+p_wl} {vdd} {W6+p_wl+rn} 0
+ {W7} 0 {W7+rn} {vdd}
+ {W7+p_wl} {vdd} {W7+p_wl+rn} 0
+ {W8} 0 {W8+rn} {vdd}
+ {W8+p_wl} {vdd} {W8+p_wl+rn} 0
+ {W9} 0 {W9+rn} {vdd}
+ {W9+p_wl} {vdd} {W9+p_wl+rn} 0
+ {W10} 0 {W10+rn} {vdd}
+ {W10+p_wl} {vdd} {W10+p_wl+rn} 0
+ {W11} 0 {W11+rn} {vdd}
+ {W11+p_wl} {vdd} {W11+p_wl+rn} 0
+ {W12} 0 {W12+rn} {vdd}
+ {W12+p_wl} {vdd} {W12+p_wl+rn} 0
+ {W13} 0 {W13+rn} {vdd}
+ {W13+p_wl} {vdd} {W13+p_wl+rn} 0
+ {W14} 0 {W14+rn} {vdd}
+ {W14+p_wl} {vdd} {W14+p_wl+rn} 0
+ {W15} 0 {W15+rn} {vdd}
+ {W15+p_wl} {vdd} {W15+p_wl+rn} 0
+ {W16} 0 {W16+rn} {vdd}
+ {W16+p_wl} {vdd} {W16+p_wl+rn} 0
+ {W17} 0 {W17+rn} {vdd}
+ {W17+p_wl} {vdd} {W17+p_wl+rn} 0
+ {W18} 0 {W18+rn} {vdd}
+ {W18+p_wl} {vdd} {W18+p_wl+rn} 0
+ {W19} 0 {W19+rn} {vdd}
+ {W19+p_wl} {vdd} {W19+p_wl+rn} 0
+ {W20} 0 {W20+rn} {vdd}
+ {W20+p_wl} {vdd} {W20+p_wl+rn} 0
+ {W21} 0 {W21+rn} {vdd}
+ {W21+p_wl} {vdd} {W21+p_wl+rn} 0
+ {W22} 0 {W22+rn} {vdd}
+ {W22+p_wl} {vdd} {W22+p_wl+rn} 0
+ {W23} 0 {W23+rn} {vdd}
+ {W23+p_wl} {vdd} {W23+p_wl+rn} 0
+ {W24} 0 {W24+rn} {vdd}
+ {W24+p_wl} {vdd} {W24+p_wl+rn} 0
+ {W25} 0 {W25+rn} {vdd}
+ {W25+p_wl} {vdd} {W25+p_wl+rn} 0
+ {W26} 0 {W26+rn} {vdd}
+ {W26+p_wl} {vdd} {W26+p_wl+rn} 0
+ {W27} 0 {W27+rn} {vdd}
+ {W27+p_wl} {vdd} {W27+p_wl+rn} 0
+ {W28} 0 {W28+rn} {vdd}
+ {W28+p_wl} {vdd} {W28+p_wl+rn} 0
+ {W29} 0 {W29+rn} {vdd}
+ {W29+p_wl} {vdd} {W29+p_wl+rn} 0
+ {W30} 0 {W30+rn} {vdd}
+ {W30+p_wl} {vdd} {W30+p_wl+rn} 0
+ {W31} 0 {W31+rn} {vdd}
+ {W31+p_wl} {vdd} {W31+p_wl+rn} 0
+ {W32} 0 {W32+rn} {vdd}
+ {W32+p_wl} {vdd} {W32+p_wl+rn} 0
+ {W33} 0 {W33+rn} {vdd}
+ {W33+p_wl} {vdd} {W33+p_wl+rn} 0
+ {W34} 0 {W34+rn} {vdd}
+ {W34+p_wl} {vdd} {W34+p_wl+rn} 0
+ {W35} 0 {W35+rn} {vdd}
+ {W35+p_wl} {vdd} {W35+p_wl+rn} 0
+ {W36} 0 {W36+rn} {vdd}
+ {W36+(1.05*p_wl)} {vdd} {W36+(1.05*p_wl)+rn} 0
+ {W37} 0 {W37+rn} {vdd}
+ {W37+(0.95*p_wl)} {vdd} {W37+(0.95*p_wl)+rn} 0
+ {W38} 0 {W38+rn} {vdd}
+ {W38+(0.5*p_wl)} {vdd} {W38+(0.5*p_wl)+rn} 0
+ {W39} 0 {W39+rn} {vdd}
+ {W39+(0.2*p_wl)} {vdd} {W39+(0.2*p_wl)+rn} 0
+ {W40} 0 {W40+rn} {vdd}
+ {W40+(0.1*p_wl)} {vdd} {W40+(0.1*p_wl)+rn} 0
+ {W41} 0 {W41+rn} {vdd}
+ {W41+(0.05*p_wl)} {vdd} {W41+(0.05*p_wl)+rn} 0
+ {A0+p_rst+p_rw} 0 {A0+p_rst+p_rw+rn} {vdd}
+ {A0+p_rst+p_rw+p_wl} {vdd} {A0+p_rst+p_rw+p_wl+rn} 0
+ {A1+p_rst+p_rw} 0 {A1+p_rst+p_rw+rn} {vdd}
+ {A1+p_rst+p_rw+p_wl} {vdd} {A1+p_rst+p_rw+p_wl+rn} 0
+ {A2+p_rst+p_rw} 0 {A2+p_rst+p_rw+rn} {vdd}
+ {A2+p_rst+p_rw+p_wl} {vdd} {A2+p_rst+p_rw+p_wl+rn} 0)
VWLW wlw 0 PWL(0 0
+ {T0+0.4n} 0 {T0+0.4n+rn} {vdd}
+ {T0+2.4n} {vdd} {T0+2.4n+rn} 0
+ {T1+0.4n} 0 {T1+0.4n+rn} {vdd}
+ {T1+2.4n} {vdd} {T1+2.4n+rn} 0
+ {T2+0.4n} 0 {T2+0.4n+rn} {vdd}
+ {T2+2.4n} {vdd} {T2+2.4n+rn} 0
+ {T3+0.4n} 0 {T3+0.4n+rn} {vdd}
+ {T3+2.4n} {vdd} {T3+2.4n+rn} 0
+ {T4+0.4n} 0 {T4+0.4n+rn} {vdd}
+ {T4+2.4n} {vdd} {T4+2.4n+rn} 0
+ {T5+0.4n} 0 {T5+0.4n+rn} {vdd}
+ {T5+2.4n} {vdd} {T5+2.4n+rn} 0
+ {T6+0.4n} 0 {T6+0.4n+rn} {vdd}
+ {T6+2.4n} {vdd} {T6+2.4n+rn} 0
+ {T7+0.4n} 0 {T7+0.4n+rn} {vdd}
+ {T7+2.4n} {vdd} {T7+2.4n+rn} 0
+ {T8+0.4n} 0 {T8+0.4n+rn} {vdd}
+ {T8+2.4n} {vdd} {T8+2.4n+rn} 0
+ {T9+0.4n} 0 {T9+0.4n+rn} {vdd}
+ {T9+2.4n} {vdd} {T9+2.4n+rn} 0
+ {T10+0.4n} 0 {T10+0.4n+rn} {vdd}
+ {T10+2.4n} {vdd} {T10+2.4n+rn} 0
+ {T11+0.4n} 0 {T11+0.4n+rn} {vdd}
+ {T11+2.4n} {vdd} {T11+2.4n+rn} 0
+ {T12+0.4n} 0 {T12+0.4n+rn} {vdd}
+ {T12+2.4n} {vdd} {T12+2.4n+rn} 0
+ {T13+0.4n} 0 {T13+0.4n+rn} {vdd}
+ {T13+2.4n} {vdd} {T13+2.4n+rn} 0
+ {T14+0.4n} 0 {T14+0.4n+rn} {vdd}
+ {T14+2.4n} {vdd} {T14+2.4n+rn} 0
+ {T15+0.4n} 0 {T15+0.4n+rn} {vdd}
+ {T15+2.4n} {vdd} {T15+2.4n+rn} 0
+ {T16+0.4n} 0 {T16+0.4n+rn} {vdd}
+ {T16+2.4n} {vdd} {T16+2.4n+rn} 0
+ {T17+0.4n} 0 {T17+0.4n+rn} {vdd}
+ {T17+2.4n} {vdd} {T17+2.4n+rn} 0
+ {T18+0.4n} 0 {T18+0.4n+rn} {vdd}
+ {T18+2.4n} {vdd} {T18+2.4n+rn} 0
+ {T19+0.4n} 0 {T19+0.4n+rn} {vdd}
+ {T19+2.4n} {vdd} {T19+2.4n+rn} 0
+ {T20+0.4n} 0 {T20+0.4n+rn} {vdd}
+ {T20+2.4n} {vdd} {T20+2.4n+rn} 0
+ {T21+0.4n} 0 {T21+0.4n+rn} {vdd}
+ {T21+2.4n} {vdd} {T21+2.4n+rn} 0
+ {T22+0.4n} 0 {T22+0.4n+rn} {vdd}
+ {T22+2.4n} {vdd} {T22+2.4n+rn} 0
+ {T23+0.4n} 0 {T23+0.4n+rn} {vdd}
+ {T23+2.4n} {vdd} {T23+2.4n+rn} 0
+ {T24+0.4n} 0 {T24+0.4n+rn} {vdd}
+ {T24+2.4n} {vdd} {T24+2.4n+rn} 0
+ {T25+0.4n} 0 {T25+0.4n+rn} {vdd}
+ {T25+2.4n} {vdd} {T25+2.4n+rn} 0
+ {T26+0.4n} 0 {T26+0.4n+rn} {vdd}
+ {T26+2.4n} {vdd} {T26+2.4n+rn} 0
+ {T27+0.4n} 0 {T27+0.4n+rn} {vdd}
+ {T27+2.4n} {vdd} {T27+2.4n+rn} 0
+ {T28+0.4n} 0 {T28+0.4n+rn} {vdd}
+ {T28+2.4n} {vdd} {T28+2.4n+rn} 0
+ {T29+0.4n} 0 {T29+0.4n+rn} {vdd}
+ {T29+2.4n} {vdd} {T29+2.4n+rn} 0
+ {T30+0.4n} 0 {T30+0.4n+rn} {vdd}
+ {T30+2.4n} {vdd} {T30+2.4n+rn} 0
+ {T31+0.4n} 0 {T31+0.4n+rn} {vdd}
+ {T31+2.4n} {vdd} {T31+2.4n+rn} 0
+ {T32+0.4n} 0 {T32+0.4n+rn} {vdd}
+ {T32+2.4n} {vdd} {T32+2.4n+rn} 0
+ {T33+0.4n} 0 {T33+0.4n+rn} {vdd}
+ {T33+2.4n} {vdd} {T33+2.4n+rn} 0
+ {T34+0.4n} 0 {T34+0.4n+rn} {vdd}
+ {T34+2.4n} {vdd} {T34+2.4n+rn} 0
+ {T35+0.4n} 0 {T35+0.4n+rn} {vdd}
+ {T35+2.4n} {vdd} {T35+2.4n+rn} 0
+ {T36+0.4n} 0 {T36+0.4n+rn} {vdd}
+ {T36+2.4n} {vdd} {T36+2.4n+rn} 0
+ {T37+0.4n} 0 {T37+0.4n+rn} {vdd}
+ {T37+2.4n} {vdd} {T37+2.4n+rn} 0
+ {T38+0.4n} 0 {T38+0.4n+rn} {vdd}
+ {T38+2.4n} {vdd} {T38+2.4n+rn} 0
+ {T39+0.4n} 0 {T39+0.4n+rn} {vdd}
+ {T39+2.4n} {vdd} {T39+2.4n+rn} 0
+ {T40+0.4n} 0 {T40+0.4n+rn} {vdd}
+ {T40+2.4n} {vdd} {T40+2.4n+rn} 0
+ {T41+0.4n} 0 {T41+0.4n+rn} {vdd}
+ {T41+2.4n} {vdd} {T41+2.4n+rn} 0)
VWE we 0 PWL(0 0
+ {T0+0.2n} 0 {T0+0.2n+rn} {vdd}
+ {T0+2.6n} {vdd} {T0+2.6n+rn} 0
+ {T1+0.2n} 0 {T1+0.2n+rn} {vdd}
+ {T1+2.6n} {vdd} {T1+2.6n+rn} 0
+ {T2+0.2n} 0 {T2+0.2n+rn} {vdd}
+ {T2+2.6n} {vdd} {T2+2.6n+rn} 0
+ {T3+0.2n} 0 {T3+0.2n+rn} {vdd}
+ {T3+2.6n} {vdd} {T3+2.6n+rn} 0
+ {T4+0.2n} 0 {T4+0.2n+rn} {vdd}
+ {T4+2.6n} {vdd} {T4+2.6n+rn} 0
+ {T5+0.2n} 0 {T5+0.2n+rn} {vdd}
+ {T5+2.6n} {vdd} {T5+2.6n+rn} 0
+ {T6+0.2n} 0 {T6+0.2n+rn} {vdd}
+ {T6+2.6n} {vdd} {T6+2.6n+rn} 0
+ {T7+0.2n} 0 {T7+0.2n+rn} {vdd}
+ {T7+2.6n} {vdd} {T7+2.6n+rn} 0
+ {T8+0.2n} 0 {T8+0.2n+rn} {vdd}
+ {T8+2.6n} {vdd} {T8+2.6n+rn} 0
+ {T9+0.2n} 0 {T9+0.2n+rn} {vdd}
+ {T9+2.6n} {vdd} {T9+2.6n+rn} 0
+ {T10+0.2n} 0 {T10+0.2n+rn} {vdd}
+ {T10+2.6n} {vdd} {T10+2.6n+rn} 0
+ {T11+0.2n} 0 {T11+0.2n+rn} {vdd}
+ {T11+2.6n} {vdd} {T11+2.6n+rn} 0
+ {T12+0.2n} 0 {T12+0.2n+rn} {vdd}
+ {T12+2.6n} {vdd} {T12+2.6n+rn} 0
+ {T13+0.2n} 0 {T13+0.2n+rn} {vdd}
+ {T13+2.6n} {vdd} {T13+2.6n+rn} 0
+ {T14+0.2n} 0 {T14+0.2n+rn} {vdd}
+ {T14+2.6n} {vdd} {T14+2.6n+rn} 0
+ {T15+0.2n} 0 {T15+0.2n+rn} {vdd}
+ {T15+2.6n} {vdd} {T15+2.6n+rn} 0
+ {T16+0.2n} 0 {T16+0.2n+rn} {vdd}
+ {T16+2.6n} {vdd} {T16+2.6n+rn} 0
+ {T17+0.2n} 0 {T17+0.2n+rn} {vdd}
+ {T17+2.6n} {vdd} {T17+2.6n+rn} 0
+ {T18+0.2n} 0 {T18+0.2n+rn} {vdd}
+ {T18+2.6n} {vdd} {T18+2.6n+rn} 0
+ {T19+0.2n} 0 {T19+0.2n+rn} {vdd}
+ {T19+2.6n} {vdd} {T19+2.6n+rn} 0
+ {T20+0.2n} 0 {T20+0.2n+rn} {vdd}
+ {T20+2.6n} {vdd} {T20+2.6n+rn} 0
+ {T21+0.2n} 0 {T21+0.2n+rn} {vdd}
+ {T21+2.6n} {vdd} {T21+2.6n+rn} 0
+ {T22+0.2n} 0 {T22+0.2n+rn} {vdd}
+ {T22+2.6n} {vdd} {T22+2.6n+rn} 0
+ {T23+0.2n} 0 {T23+0.2n+rn} {vdd}
+ {T23+2.6n} {vdd} {T23+2.6n+rn} 0
+ {T24+0.2n} 0 {T24+0.2n+rn} {vdd}
+ {T24+2.6n} {vdd} {T24+2.6n+rn} 0
+ {T25+0.2n} 0 {T25+0.2n+rn} {vdd}
+ {T25+2.6n} {vdd} {T25+2.6n+rn} 0
+ {T26+0.2n} 0 {T26+0.2n+rn} {vdd}
+ {T26+2.6n} {vdd} {T26+2.6n+rn} 0
+ {T27+0.2n} 0 {T27+0.2n+rn} {vdd}
+ {T27+2.6n} {vdd} {T27+2.6n+rn} 0
+ {T28+0.2n} 0 {T28+0.2n+rn} {vdd}
+ {T28+2.6n} {vdd} {T28+2.6n+rn} 0
+ {T29+0.2n} 0 {T29+0.2n+rn} {vdd}
+ {T29+2.6n} {vdd} {T29+2.6n+rn} 0
+ {T30+0.2n} 0 {T30+0.2n+rn} {vdd}
+ {T30+2.6n} {vdd} {T30+2.6n+rn} 0
+ {T31+0.2n} 0 {T31+0.2n+rn} {vdd}
+ {T31+2.6n} {vdd} {T31+2.6n+rn} 0
+ {T32+0.2n} 0 {T32+0.2n+rn} {vdd}
+ {T32+2.6n} {vdd} {T32+2.6n+rn} 0
+ {T33+0.2n} 0 {T33+0.2n+rn} {vdd}
+ {T33+2.6n} {vdd} {T33+2.6n+rn} 0
+ {T34+0.2n} 0 {T34+0.2n+rn} {vdd}
+ {T34+2.6n} {vdd} {T34+2.6n+rn} 0
+ {T35+0.2n} 0 {T35+0.2n+rn} {vdd}
+ {T35+2.6n} {vdd} {T35+2.6n+rn} 0
+ {T36+0.2n} 0 {T36+0.2n+rn} {vdd}
+ {T36+2.6n} {vdd} {T36+2.6n+rn} 0
+ {T37+0.2n} 0 {T37+0.2n+rn} {vdd}
+ {T37+2.6n} {vdd} {T37+2.6n+rn} 0
+ {T38+0.2n} 0 {T38+0.2n+rn} {vdd}
+ {T38+2.6n} {vdd} {T38+2.6n+rn} 0
+ {T39+0.2n} 0 {T39+0.2n+rn} {vdd}
+ {T39+2.6n} {vdd} {T39+2.6n+rn} 0
+ {T40+0.2n} 0 {T40+0.2n+rn} {vdd}
+ {T40+2.6n} {vdd} {T40+2.6n+rn} 0
+ {T41+0.2n} 0 {T41+0.2n+rn} {vdd}
+ {T41+2.6n} {vdd} {T41+2.6n+rn} 0)
.options klu method=gear
.control
save v(wlr) v(pcb) v(rst) v(rstb) v(qba) v(qbb) v(xca.q.n0) v(xcb.q.n0)
tran 20p $&tend 0 2n
let vh = vdd/2
let v10 = 0.1*vdd
let v90 = 0.9*vdd
compose nvs values 8 8 7 7 6 6
let c = 0
let k = 0
foreach nm rstb_setup pcb_setup rstb_hold rst_width rstb_width wl_width
  let i = 0
  while i lt nvs[k]
    set cs = "$&c"
    set is = "$&i"
    let tt0 = T{$cs}
    let ttn = c + 1
    set cn = "$&ttn"
    let tnx = T{$cn} - 20e-12
    meas tran wu when v(wlr)=$&vh rise=1 td=$&tt0
    meas tran wd when v(wlr)=$&vh fall=1 td=$&wu
    meas tran ru when v(rst)=$&vh rise=1 td=$&tt0
    meas tran rd when v(rst)=$&vh fall=1 td=$&ru
    meas tran bd when v(rstb)=$&vh fall=1 td=$&tt0
    meas tran bu when v(rstb)=$&vh rise=1 td=$&bd
    let tc = C{$cs} - 20e-12
    meas tran pu when v(pcb)=$&vh rise=1 td=$&tc
    let ok = 1
    let tw = wu - 10e-12
    meas tran qa0 find v(qba) at=$&tw
    if qa0 gt v10
      let ok = 0
    end
    let tacc = wu + p_wl
    meas tran qmx max v(qba) from=$&wu to=$&tacc
    if qmx lt vh
      let ok = 0
    end
    let tb0 = bu
    if wu lt bu
      let tb0 = wu
    end
    meas tran qmx max v(qbb) from=$&tb0 to=$&tnx
    if qmx gt vh
      let ok = 0
    end
    meas tran ca find v(xca.q.n0) at=$&tnx
    meas tran cb find v(xcb.q.n0) at=$&tnx
    if ca gt v10
      let ok = 0
    end
    if cb lt v90
      let ok = 0
    end
    echo "XC chk_{$nm}_{$is}_ok $&ok"
    let x = 1e12*(wu - bu)
    echo "XC chk_{$nm}_{$is}_rw $&x"
    let x = 1e12*(wu - pu)
    echo "XC chk_{$nm}_{$is}_pw $&x"
    let x = 1e12*(bu - ru)
    echo "XC chk_{$nm}_{$is}_hold $&x"
    let x = 1e12*(rd - ru)
    if ru gt wu
      let x = 0
    end
    echo "XC chk_{$nm}_{$is}_rsth $&x"
    let x = 1e12*(bu - bd)
    echo "XC chk_{$nm}_{$is}_rstbl $&x"
    let x = 1e12*(wd - wu)
    echo "XC chk_{$nm}_{$is}_wlh $&x"
    let i = i + 1
    let c = c + 1
  end
  let k = k + 1
end
* attribution
let a = 0
foreach nm rstb_alone rst_alone pcb_alone
  set as = "$&a"
  let tx = X{$as} - 20e-12
  let ty = Y{$as} - 20e-12
  meas tran q1 find v(qba) at=$&tx
  meas tran q2 find v(qba) at=$&ty
  let x = q1 gt v90
  echo "XC attr_{$nm}_read $&x"
  let x = q2 lt v10
  echo "XC attr_{$nm}_qbfall $&x"
  let a = a + 1
end
let n = length(time)
echo "XC n_points $&n"
.endc
.end
