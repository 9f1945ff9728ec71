* xcheck_fig_mcol -- the column load of the xcheck_fig decks (one extracted bitcell instance with m=127)
* xcheck cells: bitcell precharge
* xcheck budget: points=1000
* held against 127 separate instances of the extracted bitcell (issue 20). Two columns side by side in one
* transient, each: one extracted bitcell read (holding 0 on the BL side), the extracted precharge, and
*   E: 127 extracted bitcells, each its own instance (a tree of subcircuits: 64 + 32 + ... + 1), each
*      holding 1 on the BL side (its own .ic inside the leaf subcircuit);
*   M: one instance of the extracted bitcell with m=127, holding the same data.
* The precharge turns off at 0.5 ns, the read cell's word line rises at 1 ns (50 ps) for 1 ns.
* Figures: the bitline of each column (mV) 0.2, 0.5 and 1.0 ns after the word line rises, and a cell of the
*   E tree (the first and the last leaf) holding its data at the end (Q, mV).
.subckt xc1 bl blb vdd vss
X1 bl blb vss vdd vss bitcell
.ic v(x1.q)={vdd} v(x1.qb)=0
.ends
.subckt xc2 bl blb vdd vss
Xa bl blb vdd vss xc1
Xb bl blb vdd vss xc1
.ends
.subckt xc4 bl blb vdd vss
Xa bl blb vdd vss xc2
Xb bl blb vdd vss xc2
.ends
.subckt xc8 bl blb vdd vss
Xa bl blb vdd vss xc4
Xb bl blb vdd vss xc4
.ends
.subckt xc16 bl blb vdd vss
Xa bl blb vdd vss xc8
Xb bl blb vdd vss xc8
.ends
.subckt xc32 bl blb vdd vss
Xa bl blb vdd vss xc16
Xb bl blb vdd vss xc16
.ends
.subckt xc64 bl blb vdd vss
Xa bl blb vdd vss xc32
Xb bl blb vdd vss xc32
.ends
VDD vdd 0 {vdd}
VSS vss 0 0
VPCB pcb 0 PWL(0 0 0.45n 0 0.5n {vdd})
VWL wl 0 PWL(0 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0)
* column E
XE0  ble blbe wl vdd vss bitcell
XPE  ble blbe pcb vdd precharge
XE64 ble blbe vdd vss xc64
XE32 ble blbe vdd vss xc32
XE16 ble blbe vdd vss xc16
XE8  ble blbe vdd vss xc8
XE4  ble blbe vdd vss xc4
XE2  ble blbe vdd vss xc2
XE1  ble blbe vdd vss xc1
* column M
XM0  blm blbm wl vdd vss bitcell
XPM  blm blbm pcb vdd precharge
XMO  blm blbm vss vdd vss bitcell m=127
.ic v(xe0.q)=0 v(xe0.qb)={vdd} v(xm0.q)=0 v(xm0.qb)={vdd} v(xmo.q)={vdd} v(xmo.qb)=0
.control
tran 10p 2.1n
meas tran e1 find v(ble) at=1.2n
meas tran e2 find v(ble) at=1.5n
meas tran e3 find v(ble) at=2.0n
meas tran m1 find v(blm) at=1.2n
meas tran m2 find v(blm) at=1.5n
meas tran m3 find v(blm) at=2.0n
meas tran qf find v(xe64.xa.xa.xa.xa.xa.xa.x1.q) at=2.1n
meas tran ql find v(xe1.x1.q) at=2.1n
let e1m = 1000*e1
let e2m = 1000*e2
let e3m = 1000*e3
let m1m = 1000*m1
let m2m = 1000*m2
let m3m = 1000*m3
let qfm = 1000*qf
let qlm = 1000*ql
echo "XC bl_e_200ps_mv $&e1m"
echo "XC bl_e_500ps_mv $&e2m"
echo "XC bl_e_1000ps_mv $&e3m"
echo "XC bl_m_200ps_mv $&m1m"
echo "XC bl_m_500ps_mv $&m2m"
echo "XC bl_m_1000ps_mv $&m3m"
echo "XC q_first_mv $&qfm"
echo "XC q_last_mv $&qlm"
.endc
.end
