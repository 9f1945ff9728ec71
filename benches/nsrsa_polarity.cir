* nsrsa_polarity -- sign of the reset switches' charge injection, BL-referred: the threshold with the
* budget: points=2700 iterations=7500 (per analysis, flow/ngspice.tcl: 4x the most seen, 669 points and 1864 iterations)
* offset step disabled (netlist from flow/no_step.tcl: CK's bottom plate on VSS instead of D).
* The paper puts a PMOS switch on inverter 1 and an NMOS switch on inverter 2 so that their injection
* opposes regeneration: then the amplifier needs a positive BL discharge to flip even without the step.
* Swapped, the injection drives regeneration and it flips with BL held or even raised.
* Stimulus: as nsrsa_threshold (BL through 1 kohm, reset released at 2 ns, BL steps by dv at 3 ns in
* 100 ps, QB must pass VDD/2 before 13 ns); dv is signed (positive = discharge) and bisected over
* -100..+100 mV (10 halvings, 0.2 mV).
* Figure: thr_inj_mv (signed; -100 = flips even with BL raised 100 mV, +100 = no flip within +100 mV).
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
let vtop = vdd0
let lo = -0.1
let hi = 0.1
let k = 0
while k < 10
  let dvm = (lo + hi)/2
  let vb = vdd0 - dvm
  alter @vbl[pwl] = [ 0 $&vtop 3n $&vtop 3.1n $&vb ]
  tran 20p 13n
  rusage totiter traniter tranpoints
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
echo "RESULT thr_inj_mv $&thr"
.endc
.end
