* nsrsa_wthreshold -- flip threshold of a read that follows a full-swing write, by bisection.
* Why: C1 couples every BL swing onto A. A write (BL to 0 V) during reset, then the precharge
* back to VDD, kicks A by ~1 V; the reset switches and inverter 1 must bring A back to the
* inverter's trip point before reset is released, or the stored offset is wrong and the next
* read needs a larger discharge (seen post-layout at ss: 290 mV effective threshold at 1.3 ns).
* Stimulus: reset held from 0; BL (1 kohm, 60 fF) at VDD, pulled to 0 V at 1 ns (write),
* restored to VDD over 3.0-3.5 ns (precharge); RST falls / RSTB rises at 3.5 ns + trst
* (trst = time from BL restored to reset release: the datasheet's t_RST); BL steps down by dv
* 1.3 ns after release (as the column's WL follows RSTB) and holds; QB must pass VDD/2 within
* 10 ns. Resolution 0.2 mV (11 halvings of 400 mV).
* Parameters (setup.inc): trst (s), default of the flow 3 ns.
* Figures: thr_w_mv (1000 = no flip within 400 mV), err_ax_mv (A - X 10 ps before release:
* the unsettled part of the reset), trst_ns.
* Transients at a 20 ps print step (the largest internal step): the same figures as at 5 ps
* (within 0.1 mV after extraction at tt/ss/ff) in a quarter of the time; step control is by LTE.
.include setup.inc
VDD vdd 0 {vdd}
VSS vss 0 0
VRST rst 0 PWL(0 {vdd} {3.5n+trst} {vdd} {3.55n+trst} 0)
VRSTB rstb 0 PWL(0 0 {3.5n+trst} 0 {3.55n+trst} {vdd})
Vbl bls 0 PWL(0 {vdd} 1n {vdd} 1.1n 0 3n 0 3.5n {vdd})
Rbl bls bl 1k
CBL bl 0 60f
X1 bl rst rstb qb vdd vss nsrsa
.control
let vtop = vdd0
let tr = 3.5e-9 + trst
let t0 = tr + 1.3e-9
let t1 = t0 + 0.1e-9
let tend = t0 + 10e-9
let tm = tr - 10e-12
let lo = 0
let hi = 0.4
let vb = vdd0 - hi
alter @vbl[pwl] = [ 0 $&vtop 1n $&vtop 1.1n 0 3n 0 3.5n $&vtop $&t0 $&vtop $&t1 $&vb ]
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
    let vb = vdd0 - dvm
    alter @vbl[pwl] = [ 0 $&vtop 1n $&vtop 1.1n 0 3n 0 3.5n $&vtop $&t0 $&vtop $&t1 $&vb ]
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
  let thr = 1000*(lo + hi)/2
end
let tns = trst*1e9
echo "RESULT thr_w_mv $&thr"
echo "RESULT err_ax_mv $ev"
echo "RESULT trst_ns $&tns"
.endc
.end
