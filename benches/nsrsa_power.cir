* nsrsa_power -- average supply power per SA during reset (RST high, RSTB low),
* budget: points=4100 iterations=8700 (per analysis, flow/ngspice.tcl: 4x the most seen, 1008 points and 2174 iterations)
* taken as the mean VDD current from 5 to 10 ns of a held reset, times VDD.
* Figure: p_reset_uw.
.include setup.inc
VDD vdd 0 {vdd}
VSS vss 0 0
VRST rst 0 {vdd}
VRSTB rstb 0 0
Vbl bl 0 {vdd}
X1 bl rst rstb qb vdd vss nsrsa
.control
tran 10p 10n
rusage totiter traniter tranpoints
meas tran iavg avg i(VDD) from=5n to=10n
let p = -1e6*iavg*vdd0
echo "RESULT p_reset_uw $&p"
.endc
.end
