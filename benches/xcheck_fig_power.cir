* xcheck_fig_power -- second measurement of the NSR-SA's reset power (issue 20)
* xcheck cells: bitcell nsrsa precharge wdrv
* xcheck budget: points=2800
* Written apart from benches/nsrsa_power.cir (nothing of its .control code). The amplifier sits in its
* column: BL held by the real extracted precharge (on, PCB low) over the 128 extracted bitcells of the
* bitline (one instance with m=128, cells holding 1 on the BL side; word lines low) and the write driver
* (off); it has a supply source of its own (VDDSA), so only its current is counted.
* Stimulus: the amplifier released first (RST low, RSTB high) for 2 ns, then put into reset (RST high,
* RSTB low, 50 ps edges) and held; the reset power is the supply current of VDDSA averaged from t0 to
* t1 (a window after the reset has settled: t0 = 12 ns, 10 ns after the reset; t1 = 32 ns), times VDD.
* Figures: p_reset_uw, and p_early_uw (the same average over the first half of the window: a check that
*   the window is settled; tests/xcheck_figures.tcl holds the two within 2 %).
VDD vdd 0 {vdd}
VDDSA vsa 0 {vdd}
VSS vss 0 0
VPCB pcb 0 0
VWE we 0 0
VD d 0 0
VRST rst 0 PWL(0 0 2n 0 2.05n {vdd})
VRSTB rstb 0 PWL(0 {vdd} 2n {vdd} 2.05n 0)
XCOL bl blb vss vdd vss bitcell m=128
XPC  bl blb pcb vdd precharge
XWD  bl blb d we vdd vss wdrv
XSA  bl rst rstb qb vsa vss nsrsa
.ic v(xcol.q)={vdd} v(xcol.qb)=0
.control
* the supply as a scalar (after the transient, "vdd" is also the node's vector)
let vsup = vdd
tran 50p 32n
meas tran ia avg i(VDDSA) from=12n to=32n
meas tran ie avg i(VDDSA) from=12n to=22n
let p = -1e6*vsup*ia
let pe = -1e6*vsup*ie
echo "XC p_reset_uw $&p"
echo "XC p_early_uw $&pe"
.endc
.end
