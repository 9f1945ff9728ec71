* nsrsa_noise -- .noise at the reset operating point (RST high, RSTB low).
* budget: points=650 iterations=640 (per analysis, flow/ngspice.tcl: 4x the most seen, 161 points and 160 iterations)
* During reset both inverters are self-biased through their reset switches; when the
* switches open, the noise then present on the storage node A (C1 side of inverter 1)
* is frozen on C1 and acts as a random input offset of that one read. Its rms,
* integrated over all frequencies the node passes (1 kHz .. 100 GHz), is what a
* trnoise source on BL must cover; referred to BL it is multiplied by
* (C1 + C_A)/C1 ~ 1.05, taken as 1.1 here. Node B's frozen noise is divided by the
* gain of inverter 1 and is ignored.
* (ngspice's onoise_total is already the rms in V, not V^2.)
* Figures: va_rms_uv (noise at A in reset), in_rms_uv (= 1.1 x va, BL-referred),
*          vx_rms_uv (noise at X in reset, for information).
.include setup.inc
VDD vdd 0 {vdd}
VSS vss 0 0
VRST rst 0 {vdd}
VRSTB rstb 0 0
Vbl bl 0 dc {vdd} ac 1
X1 bl rst rstb qb vdd vss nsrsa
.control
noise v(x1.a) Vbl dec 20 1e3 1e11
rusage totiter traniter tranpoints
setplot noise2
let va = 1e6*onoise_total
let inr = 1.1*va
echo "RESULT va_rms_uv $&va"
echo "RESULT in_rms_uv $&inr"
setplot const
destroy all
noise v(x1.x) Vbl dec 20 1e3 1e11
rusage totiter traniter tranpoints
setplot noise2
let vx = 1e6*onoise_total
echo "RESULT vx_rms_uv $&vx"
.endc
.end
