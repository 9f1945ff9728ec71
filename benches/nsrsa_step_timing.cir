* nsrsa_step_timing -- INFORMATION: when the offset step lands. RSTB rises at 2 ns (as in
* nsrsa_threshold, BL held at VDD through 1 kohm); figure t_step_ps = time from RSTB at VDD/2 to
* node D (the delayed RSTB that drives CK) at VDD/2, and t_d1_ps for the first stage D1.
* The column holds precharge until 1.2 ns after release, so the step must land inside that.
.include setup.inc
VDD vdd 0 {vdd}
VSS vss 0 0
VRST rst 0 PWL(0 {vdd} 2n {vdd} 2.05n 0)
VRSTB rstb 0 PWL(0 0 2n 0 2.05n {vdd})
Vbl bls 0 {vdd}
Rbl bls bl 1k
CBL bl 0 60f
X1 bl rst rstb qb vdd vss nsrsa
.control
tran 5p 5n
meas tran trs when v(rstb)=vdd0/2 rise=1
meas tran td1 when v(x1.d1)=vdd0/2 fall=1
meas tran tdd when v(x1.d)=vdd0/2 rise=1
let a = 1e12*(tdd - trs)
let b = 1e12*(td1 - trs)
echo "RESULT t_step_ps $&a"
echo "RESULT t_d1_ps $&b"
.endc
.end
