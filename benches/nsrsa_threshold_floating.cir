* nsrsa_threshold_floating -- INFORMATION (not a spec row yet): flip threshold with the bitline
* FLOATING, as in the column (precharge off, the cell's current discharges BL), read after a write.
* nsrsa_threshold and nsrsa_wthreshold drive BL through 1 kohm from a source, so BL stays put while
* the offset step lifts A through CK. Here BL floats: the step charge VDD*CK is shared between
* C_A and C1 in series with CBL, so A rises less and the cell must discharge BL further:
*   V_thr,float ~ V_thr,fixed * (C1 + C_A) / (C1*CBL/(C1+CBL) + C_A)  ~ 1.46 x  (C1 33, CBL 60, C_A 4 fF)
* and PCB rising 0.2 ns before release kicks BL (and A) up by ~10 mV at tt.
* Column cells, as in column_read: precharge (PCB), wdrv (D = 0, WE), CBL = 60 fF, nsrsa.
* Timing (ns): reset held from 0 | WE 1.1-3.1 writes BL to 0 | PCB low from 3.5 (precharge start)
*  release + tpc (tpc < 0: precharge ends before release) | RST falls / RSTB rises at 3.5 + trst | tread later (the column's WL
*  follows RSTB by 1.3 ns) a 100 ps current pulse removes CBL*dv from BL | QB must pass VDD/2 within 10 ns.
* The figure is the BL discharge measured (BL 10 ps before the pulse minus BL 50 ps after it)
* at the smallest pulse that flips, to 0.2 mV of nominal dv (11 halvings of 400 mV).
* Run: tclsh flow/bench.tcl nsrsa_threshold_floating tt -param trst=6n
*   -netlist cells/precharge/precharge.spice,cells/wdrv/wdrv.spice,cells/nsrsa/nsrsa.spice
* Parameters: trst (s), tpc (s), tread (s).
* Figures: thr_w_mv (1000 = no flip within 400 mV), err_ax_mv (A - X 10 ps before release), trst_ns.
* Transients at a 20 ps print step (the largest internal step): the same figures as at 5 ps
* (within 0.1 mV after extraction at tt/ss/ff) in a quarter of the time; step control is by LTE.
.include setup.inc
VDD vdd 0 {vdd}
VSS vss 0 0
VRST rst 0 PWL(0 {vdd} {3.5n+trst} {vdd} {3.55n+trst} 0)
VRSTB rstb 0 PWL(0 0 {3.5n+trst} 0 {3.55n+trst} {vdd})
VPCB pcb 0 PWL(0 0 1n 0 1.05n {vdd} 3.5n {vdd} 3.55n 0 {3.5n+trst+tpc} 0 {3.55n+trst+tpc} {vdd})
VWE we 0 PWL(0 0 1.1n 0 1.15n {vdd} 3.1n {vdd} 3.15n 0)
VD d 0 0
Ird bl 0 PWL(0 0 1n 0)
CBL bl 0 60f
CBLB blb 0 60f
XPC bl blb pcb vdd precharge
XWD bl blb d we vdd vss wdrv
X1 bl rst rstb qb vdd vss nsrsa
.control
let tr = 3.5e-9 + trst
let t0 = tr + tread
let t1 = t0 + 0.05e-9
let t2 = t0 + 0.1e-9
let t3 = t0 + 0.15e-9
let tb = t0 - 10e-12
let ta = t3 + 50e-12
let tend = t0 + 10e-9
let tm = tr - 10e-12
let lo = 0
let hi = 0.4
let ipk = 60e-15*hi/0.1e-9
alter @ird[pwl] = [ 0 0 $&t0 0 $&t1 $&ipk $&t2 $&ipk $&t3 0 ]
tran 20p $&tend
meas tran qmax max v(qb) from=$&t0 to=$&tend
meas tran va find v(x1.a) at=$&tm
meas tran vx find v(x1.x) at=$&tm
let e = 1000*(va - vx)
set ev = "$&e"
set qmv = "$&qmax"
setplot const
destroy all
let qm = $qmv
let thr = 1000
if qm > vdd0/2
  let k = 0
  while k < 11
    let dvm = (lo + hi)/2
    let ipk = 60e-15*dvm/0.1e-9
    alter @ird[pwl] = [ 0 0 $&t0 0 $&t1 $&ipk $&t2 $&ipk $&t3 0 ]
    tran 20p $&tend
    meas tran qmax max v(qb) from=$&t0 to=$&tend
    set qmv = "$&qmax"
    setplot const
    destroy all
    let qm = $qmv
    if qm > vdd0/2
      let hi = dvm
    else
      let lo = dvm
    end
    let k = k + 1
  end
  let ipk = 60e-15*hi/0.1e-9
  alter @ird[pwl] = [ 0 0 $&t0 0 $&t1 $&ipk $&t2 $&ipk $&t3 0 ]
  let tb2 = ta + 0.2e-9
  tran 20p $&tb2
  meas tran vb0 find v(bl) at=$&tb
  meas tran vb1 find v(bl) at=$&ta
  let d = 1000*(vb0 - vb1)
  set dv = "$&d"
  setplot const
  destroy all
  let thr = $dv
end
let tns = trst*1e9
echo "RESULT thr_w_mv $&thr"
echo "RESULT err_ax_mv $ev"
echo "RESULT trst_ns $&tns"
.endc
.end
