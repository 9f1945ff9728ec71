* nsrsa_threshold -- BL discharge that flips QB, by bisection (resolution < 1 mV).
* Stimulus: BL held at VDD by an ideal precharge source (1 kohm) through reset;
* RSTB rises at 2 ns; at 3 ns (1 ns after RSTB rises) BL steps down by dv in 100 ps
* and stays there; QB must pass VDD/2 before 13 ns to count as a flip.
* CBL = 128-cell bitline: 128 x 0.35 fF (access-device drain + contact) + 128 x 0.45 um
*       x 0.2 fF/um wire ~ 56 fF; rounded up to 60 fF.
* Figures: thr_mv (1000 = no flip within 300 mV, i.e. undefined), reset X/Y voltages
* and VGS(M7) just before the offset step (2.05 ns) and before the discharge (2.95 ns).
.include setup.inc
VDD vdd 0 {vdd}
VSS vss 0 0
VRST rst 0 PWL(0 {vdd} 2n {vdd} 2.05n 0)
VRSTB rstb 0 PWL(0 0 2n 0 2.05n {vdd})
Vbl bls 0 PWL(0 {vdd} 3n {vdd} 3.1n {vdd})
Rbl bls bl 1k
CBL bl 0 60f
X1 bl rst rstb qb vdd vss nsrsa
.control
set wr_singlescale
let lo = 0
let hi = 0.3
let vtop = vdd0
let vb = vdd0 - hi
alter @vbl[pwl] = [ 0 $&vtop 3n $&vtop 3.1n $&vb ]
tran 5p 13n
meas tran qmax max v(qb) from=3n to=13n
set qmv = "$&qmax"
setplot const
destroy all
let qm = $qmv
let flips = 0
if qm > vdd0/2
  let flips = 1
end
if flips = 0
  echo "RESULT thr_mv 1000"
else
  let k = 0
  while k < 9
    let dvm = (lo + hi)/2
    let vb = vdd0 - dvm
    alter @vbl[pwl] = [ 0 $&vtop 3n $&vtop 3.1n $&vb ]
    tran 5p 13n
    meas tran qmax max v(qb) from=3n to=13n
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
  echo "RESULT thr_mv $&thr"
end
* reset state with no discharge
let vb = vdd0
alter @vbl[pwl] = [ 0 $&vtop 3n $&vtop 3.1n $&vb ]
tran 5p 4n
meas tran vx_rst find v(x1.x) at=1.9n
meas tran vy_rst find v(x1.y) at=1.9n
meas tran vx_win find v(x1.x) at=2.1n
meas tran vy_win find v(x1.y) at=2.1n
meas tran vx_set find v(x1.x) at=2.95n
meas tran vy_set find v(x1.y) at=2.95n
let vgs7_win = vx_win - vy_win
let vgs7_set = vx_set - vy_set
echo "RESULT vx_rst $&vx_rst"
echo "RESULT vy_rst $&vy_rst"
echo "RESULT vgs7_win $&vgs7_win"
echo "RESULT vgs7_set $&vgs7_set"
.endc
.end
