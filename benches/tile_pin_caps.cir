* tile_pin_caps -- capacitance of every input pin and every bitline pin of array16, on the EXTRACTED tile
* budget: points=100000 iterations=1000000 (provisional)
* (build/array16/array16_pex.spice: the leaf cells' extractions and the tile's wiring, C-only), by charge.
* The array in standby: WL, WE, D, SAE low, precharge on (PCB low), the amplifiers in reset (RST high, RSTB
* low); every bitline port BL<c>/BLB<c> held at VDD by its own source. One transient, one window per pin,
* one pin moving at a time:
*  input pins, in port order WL0..WL15 D0..D15 PCB WE RST RSTB SAE, window k = 0..36 from tw0 + k tin:
*   the pin steps from its standby level to the other (RST: VDD -> 0, every other: 0 -> VDD) in trp at the
*   window start + 0.5 ns and back 2.5 ns later; C = |Q| / VDD, Q the charge its source delivers from the
*   window start to 2.3 ns after the step (the step and the settling of what it couples to)
*  bitline pins, BL0 BLB0 .. BL15 BLB15, window m = 0..31 from tb0 + m tbl, with the precharge OFF (PCB
*   high from tb0 - 1 ns: the bitlines float as in a read) and the amplifiers in reset: the pin's source
*   steps down by dvb = 100 mV in trp at the window start + 0.2 ns and back 1.3 ns later; C = |Q| / dvb over
*   the window start to 1.2 ns after the step (BL sits near VDD while the NSR-SA senses: the small-signal C there)
* Figures: c_<pin>_ff (fF) for every input pin and every BL<c>/BLB<c>, pin as in the subckt (lower case).
.include setup.inc
.param trp=50p
.param tin=4n
.param tw0=1n
.param tbl=2n
.param dvb=0.1
.param tb0={tw0 + 37*tin + 1n}
.param tend={tb0 + 32*tbl}
.csparam tin=4n
.csparam tw0=1n
.csparam tbl=2n
.csparam dvb=0.1
.csparam tb0={tw0 + 37*tin + 1n}
.csparam tend={tb0 + 32*tbl}
VDD vdd 0 {vdd}
VSS vss 0 0
VWL0 wl0 0 PWL(0 0 {tw0+0*tin+0.5n} 0 {tw0+0*tin+0.5n+trp} {vdd} {tw0+0*tin+3n} {vdd} {tw0+0*tin+3n+trp} 0)
VWL1 wl1 0 PWL(0 0 {tw0+1*tin+0.5n} 0 {tw0+1*tin+0.5n+trp} {vdd} {tw0+1*tin+3n} {vdd} {tw0+1*tin+3n+trp} 0)
VWL2 wl2 0 PWL(0 0 {tw0+2*tin+0.5n} 0 {tw0+2*tin+0.5n+trp} {vdd} {tw0+2*tin+3n} {vdd} {tw0+2*tin+3n+trp} 0)
VWL3 wl3 0 PWL(0 0 {tw0+3*tin+0.5n} 0 {tw0+3*tin+0.5n+trp} {vdd} {tw0+3*tin+3n} {vdd} {tw0+3*tin+3n+trp} 0)
VWL4 wl4 0 PWL(0 0 {tw0+4*tin+0.5n} 0 {tw0+4*tin+0.5n+trp} {vdd} {tw0+4*tin+3n} {vdd} {tw0+4*tin+3n+trp} 0)
VWL5 wl5 0 PWL(0 0 {tw0+5*tin+0.5n} 0 {tw0+5*tin+0.5n+trp} {vdd} {tw0+5*tin+3n} {vdd} {tw0+5*tin+3n+trp} 0)
VWL6 wl6 0 PWL(0 0 {tw0+6*tin+0.5n} 0 {tw0+6*tin+0.5n+trp} {vdd} {tw0+6*tin+3n} {vdd} {tw0+6*tin+3n+trp} 0)
VWL7 wl7 0 PWL(0 0 {tw0+7*tin+0.5n} 0 {tw0+7*tin+0.5n+trp} {vdd} {tw0+7*tin+3n} {vdd} {tw0+7*tin+3n+trp} 0)
VWL8 wl8 0 PWL(0 0 {tw0+8*tin+0.5n} 0 {tw0+8*tin+0.5n+trp} {vdd} {tw0+8*tin+3n} {vdd} {tw0+8*tin+3n+trp} 0)
VWL9 wl9 0 PWL(0 0 {tw0+9*tin+0.5n} 0 {tw0+9*tin+0.5n+trp} {vdd} {tw0+9*tin+3n} {vdd} {tw0+9*tin+3n+trp} 0)
VWL10 wl10 0 PWL(0 0 {tw0+10*tin+0.5n} 0 {tw0+10*tin+0.5n+trp} {vdd} {tw0+10*tin+3n} {vdd} {tw0+10*tin+3n+trp} 0)
VWL11 wl11 0 PWL(0 0 {tw0+11*tin+0.5n} 0 {tw0+11*tin+0.5n+trp} {vdd} {tw0+11*tin+3n} {vdd} {tw0+11*tin+3n+trp} 0)
VWL12 wl12 0 PWL(0 0 {tw0+12*tin+0.5n} 0 {tw0+12*tin+0.5n+trp} {vdd} {tw0+12*tin+3n} {vdd} {tw0+12*tin+3n+trp} 0)
VWL13 wl13 0 PWL(0 0 {tw0+13*tin+0.5n} 0 {tw0+13*tin+0.5n+trp} {vdd} {tw0+13*tin+3n} {vdd} {tw0+13*tin+3n+trp} 0)
VWL14 wl14 0 PWL(0 0 {tw0+14*tin+0.5n} 0 {tw0+14*tin+0.5n+trp} {vdd} {tw0+14*tin+3n} {vdd} {tw0+14*tin+3n+trp} 0)
VWL15 wl15 0 PWL(0 0 {tw0+15*tin+0.5n} 0 {tw0+15*tin+0.5n+trp} {vdd} {tw0+15*tin+3n} {vdd} {tw0+15*tin+3n+trp} 0)
VD0 d0 0 PWL(0 0 {tw0+16*tin+0.5n} 0 {tw0+16*tin+0.5n+trp} {vdd} {tw0+16*tin+3n} {vdd} {tw0+16*tin+3n+trp} 0)
VD1 d1 0 PWL(0 0 {tw0+17*tin+0.5n} 0 {tw0+17*tin+0.5n+trp} {vdd} {tw0+17*tin+3n} {vdd} {tw0+17*tin+3n+trp} 0)
VD2 d2 0 PWL(0 0 {tw0+18*tin+0.5n} 0 {tw0+18*tin+0.5n+trp} {vdd} {tw0+18*tin+3n} {vdd} {tw0+18*tin+3n+trp} 0)
VD3 d3 0 PWL(0 0 {tw0+19*tin+0.5n} 0 {tw0+19*tin+0.5n+trp} {vdd} {tw0+19*tin+3n} {vdd} {tw0+19*tin+3n+trp} 0)
VD4 d4 0 PWL(0 0 {tw0+20*tin+0.5n} 0 {tw0+20*tin+0.5n+trp} {vdd} {tw0+20*tin+3n} {vdd} {tw0+20*tin+3n+trp} 0)
VD5 d5 0 PWL(0 0 {tw0+21*tin+0.5n} 0 {tw0+21*tin+0.5n+trp} {vdd} {tw0+21*tin+3n} {vdd} {tw0+21*tin+3n+trp} 0)
VD6 d6 0 PWL(0 0 {tw0+22*tin+0.5n} 0 {tw0+22*tin+0.5n+trp} {vdd} {tw0+22*tin+3n} {vdd} {tw0+22*tin+3n+trp} 0)
VD7 d7 0 PWL(0 0 {tw0+23*tin+0.5n} 0 {tw0+23*tin+0.5n+trp} {vdd} {tw0+23*tin+3n} {vdd} {tw0+23*tin+3n+trp} 0)
VD8 d8 0 PWL(0 0 {tw0+24*tin+0.5n} 0 {tw0+24*tin+0.5n+trp} {vdd} {tw0+24*tin+3n} {vdd} {tw0+24*tin+3n+trp} 0)
VD9 d9 0 PWL(0 0 {tw0+25*tin+0.5n} 0 {tw0+25*tin+0.5n+trp} {vdd} {tw0+25*tin+3n} {vdd} {tw0+25*tin+3n+trp} 0)
VD10 d10 0 PWL(0 0 {tw0+26*tin+0.5n} 0 {tw0+26*tin+0.5n+trp} {vdd} {tw0+26*tin+3n} {vdd} {tw0+26*tin+3n+trp} 0)
VD11 d11 0 PWL(0 0 {tw0+27*tin+0.5n} 0 {tw0+27*tin+0.5n+trp} {vdd} {tw0+27*tin+3n} {vdd} {tw0+27*tin+3n+trp} 0)
VD12 d12 0 PWL(0 0 {tw0+28*tin+0.5n} 0 {tw0+28*tin+0.5n+trp} {vdd} {tw0+28*tin+3n} {vdd} {tw0+28*tin+3n+trp} 0)
VD13 d13 0 PWL(0 0 {tw0+29*tin+0.5n} 0 {tw0+29*tin+0.5n+trp} {vdd} {tw0+29*tin+3n} {vdd} {tw0+29*tin+3n+trp} 0)
VD14 d14 0 PWL(0 0 {tw0+30*tin+0.5n} 0 {tw0+30*tin+0.5n+trp} {vdd} {tw0+30*tin+3n} {vdd} {tw0+30*tin+3n+trp} 0)
VD15 d15 0 PWL(0 0 {tw0+31*tin+0.5n} 0 {tw0+31*tin+0.5n+trp} {vdd} {tw0+31*tin+3n} {vdd} {tw0+31*tin+3n+trp} 0)
VPCB pcb 0 PWL(0 0 {tw0+32*tin+0.5n} 0 {tw0+32*tin+0.5n+trp} {vdd} {tw0+32*tin+3n} {vdd} {tw0+32*tin+3n+trp} 0 {tb0-1n} 0 {tb0-1n+trp} {vdd})
VWE we 0 PWL(0 0 {tw0+33*tin+0.5n} 0 {tw0+33*tin+0.5n+trp} {vdd} {tw0+33*tin+3n} {vdd} {tw0+33*tin+3n+trp} 0)
VRST rst 0 PWL(0 {vdd} {tw0+34*tin+0.5n} {vdd} {tw0+34*tin+0.5n+trp} 0 {tw0+34*tin+3n} 0 {tw0+34*tin+3n+trp} {vdd})
VRSTB rstb 0 PWL(0 0 {tw0+35*tin+0.5n} 0 {tw0+35*tin+0.5n+trp} {vdd} {tw0+35*tin+3n} {vdd} {tw0+35*tin+3n+trp} 0)
VSAE sae 0 PWL(0 0 {tw0+36*tin+0.5n} 0 {tw0+36*tin+0.5n+trp} {vdd} {tw0+36*tin+3n} {vdd} {tw0+36*tin+3n+trp} 0)
VBL0 bl0 0 PWL(0 {vdd} {tb0+0*tbl+0.2n} {vdd} {tb0+0*tbl+0.2n+trp} {vdd-dvb} {tb0+0*tbl+1.5n} {vdd-dvb} {tb0+0*tbl+1.5n+trp} {vdd})
VBLB0 blb0 0 PWL(0 {vdd} {tb0+1*tbl+0.2n} {vdd} {tb0+1*tbl+0.2n+trp} {vdd-dvb} {tb0+1*tbl+1.5n} {vdd-dvb} {tb0+1*tbl+1.5n+trp} {vdd})
VBL1 bl1 0 PWL(0 {vdd} {tb0+2*tbl+0.2n} {vdd} {tb0+2*tbl+0.2n+trp} {vdd-dvb} {tb0+2*tbl+1.5n} {vdd-dvb} {tb0+2*tbl+1.5n+trp} {vdd})
VBLB1 blb1 0 PWL(0 {vdd} {tb0+3*tbl+0.2n} {vdd} {tb0+3*tbl+0.2n+trp} {vdd-dvb} {tb0+3*tbl+1.5n} {vdd-dvb} {tb0+3*tbl+1.5n+trp} {vdd})
VBL2 bl2 0 PWL(0 {vdd} {tb0+4*tbl+0.2n} {vdd} {tb0+4*tbl+0.2n+trp} {vdd-dvb} {tb0+4*tbl+1.5n} {vdd-dvb} {tb0+4*tbl+1.5n+trp} {vdd})
VBLB2 blb2 0 PWL(0 {vdd} {tb0+5*tbl+0.2n} {vdd} {tb0+5*tbl+0.2n+trp} {vdd-dvb} {tb0+5*tbl+1.5n} {vdd-dvb} {tb0+5*tbl+1.5n+trp} {vdd})
VBL3 bl3 0 PWL(0 {vdd} {tb0+6*tbl+0.2n} {vdd} {tb0+6*tbl+0.2n+trp} {vdd-dvb} {tb0+6*tbl+1.5n} {vdd-dvb} {tb0+6*tbl+1.5n+trp} {vdd})
VBLB3 blb3 0 PWL(0 {vdd} {tb0+7*tbl+0.2n} {vdd} {tb0+7*tbl+0.2n+trp} {vdd-dvb} {tb0+7*tbl+1.5n} {vdd-dvb} {tb0+7*tbl+1.5n+trp} {vdd})
VBL4 bl4 0 PWL(0 {vdd} {tb0+8*tbl+0.2n} {vdd} {tb0+8*tbl+0.2n+trp} {vdd-dvb} {tb0+8*tbl+1.5n} {vdd-dvb} {tb0+8*tbl+1.5n+trp} {vdd})
VBLB4 blb4 0 PWL(0 {vdd} {tb0+9*tbl+0.2n} {vdd} {tb0+9*tbl+0.2n+trp} {vdd-dvb} {tb0+9*tbl+1.5n} {vdd-dvb} {tb0+9*tbl+1.5n+trp} {vdd})
VBL5 bl5 0 PWL(0 {vdd} {tb0+10*tbl+0.2n} {vdd} {tb0+10*tbl+0.2n+trp} {vdd-dvb} {tb0+10*tbl+1.5n} {vdd-dvb} {tb0+10*tbl+1.5n+trp} {vdd})
VBLB5 blb5 0 PWL(0 {vdd} {tb0+11*tbl+0.2n} {vdd} {tb0+11*tbl+0.2n+trp} {vdd-dvb} {tb0+11*tbl+1.5n} {vdd-dvb} {tb0+11*tbl+1.5n+trp} {vdd})
VBL6 bl6 0 PWL(0 {vdd} {tb0+12*tbl+0.2n} {vdd} {tb0+12*tbl+0.2n+trp} {vdd-dvb} {tb0+12*tbl+1.5n} {vdd-dvb} {tb0+12*tbl+1.5n+trp} {vdd})
VBLB6 blb6 0 PWL(0 {vdd} {tb0+13*tbl+0.2n} {vdd} {tb0+13*tbl+0.2n+trp} {vdd-dvb} {tb0+13*tbl+1.5n} {vdd-dvb} {tb0+13*tbl+1.5n+trp} {vdd})
VBL7 bl7 0 PWL(0 {vdd} {tb0+14*tbl+0.2n} {vdd} {tb0+14*tbl+0.2n+trp} {vdd-dvb} {tb0+14*tbl+1.5n} {vdd-dvb} {tb0+14*tbl+1.5n+trp} {vdd})
VBLB7 blb7 0 PWL(0 {vdd} {tb0+15*tbl+0.2n} {vdd} {tb0+15*tbl+0.2n+trp} {vdd-dvb} {tb0+15*tbl+1.5n} {vdd-dvb} {tb0+15*tbl+1.5n+trp} {vdd})
VBL8 bl8 0 PWL(0 {vdd} {tb0+16*tbl+0.2n} {vdd} {tb0+16*tbl+0.2n+trp} {vdd-dvb} {tb0+16*tbl+1.5n} {vdd-dvb} {tb0+16*tbl+1.5n+trp} {vdd})
VBLB8 blb8 0 PWL(0 {vdd} {tb0+17*tbl+0.2n} {vdd} {tb0+17*tbl+0.2n+trp} {vdd-dvb} {tb0+17*tbl+1.5n} {vdd-dvb} {tb0+17*tbl+1.5n+trp} {vdd})
VBL9 bl9 0 PWL(0 {vdd} {tb0+18*tbl+0.2n} {vdd} {tb0+18*tbl+0.2n+trp} {vdd-dvb} {tb0+18*tbl+1.5n} {vdd-dvb} {tb0+18*tbl+1.5n+trp} {vdd})
VBLB9 blb9 0 PWL(0 {vdd} {tb0+19*tbl+0.2n} {vdd} {tb0+19*tbl+0.2n+trp} {vdd-dvb} {tb0+19*tbl+1.5n} {vdd-dvb} {tb0+19*tbl+1.5n+trp} {vdd})
VBL10 bl10 0 PWL(0 {vdd} {tb0+20*tbl+0.2n} {vdd} {tb0+20*tbl+0.2n+trp} {vdd-dvb} {tb0+20*tbl+1.5n} {vdd-dvb} {tb0+20*tbl+1.5n+trp} {vdd})
VBLB10 blb10 0 PWL(0 {vdd} {tb0+21*tbl+0.2n} {vdd} {tb0+21*tbl+0.2n+trp} {vdd-dvb} {tb0+21*tbl+1.5n} {vdd-dvb} {tb0+21*tbl+1.5n+trp} {vdd})
VBL11 bl11 0 PWL(0 {vdd} {tb0+22*tbl+0.2n} {vdd} {tb0+22*tbl+0.2n+trp} {vdd-dvb} {tb0+22*tbl+1.5n} {vdd-dvb} {tb0+22*tbl+1.5n+trp} {vdd})
VBLB11 blb11 0 PWL(0 {vdd} {tb0+23*tbl+0.2n} {vdd} {tb0+23*tbl+0.2n+trp} {vdd-dvb} {tb0+23*tbl+1.5n} {vdd-dvb} {tb0+23*tbl+1.5n+trp} {vdd})
VBL12 bl12 0 PWL(0 {vdd} {tb0+24*tbl+0.2n} {vdd} {tb0+24*tbl+0.2n+trp} {vdd-dvb} {tb0+24*tbl+1.5n} {vdd-dvb} {tb0+24*tbl+1.5n+trp} {vdd})
VBLB12 blb12 0 PWL(0 {vdd} {tb0+25*tbl+0.2n} {vdd} {tb0+25*tbl+0.2n+trp} {vdd-dvb} {tb0+25*tbl+1.5n} {vdd-dvb} {tb0+25*tbl+1.5n+trp} {vdd})
VBL13 bl13 0 PWL(0 {vdd} {tb0+26*tbl+0.2n} {vdd} {tb0+26*tbl+0.2n+trp} {vdd-dvb} {tb0+26*tbl+1.5n} {vdd-dvb} {tb0+26*tbl+1.5n+trp} {vdd})
VBLB13 blb13 0 PWL(0 {vdd} {tb0+27*tbl+0.2n} {vdd} {tb0+27*tbl+0.2n+trp} {vdd-dvb} {tb0+27*tbl+1.5n} {vdd-dvb} {tb0+27*tbl+1.5n+trp} {vdd})
VBL14 bl14 0 PWL(0 {vdd} {tb0+28*tbl+0.2n} {vdd} {tb0+28*tbl+0.2n+trp} {vdd-dvb} {tb0+28*tbl+1.5n} {vdd-dvb} {tb0+28*tbl+1.5n+trp} {vdd})
VBLB14 blb14 0 PWL(0 {vdd} {tb0+29*tbl+0.2n} {vdd} {tb0+29*tbl+0.2n+trp} {vdd-dvb} {tb0+29*tbl+1.5n} {vdd-dvb} {tb0+29*tbl+1.5n+trp} {vdd})
VBL15 bl15 0 PWL(0 {vdd} {tb0+30*tbl+0.2n} {vdd} {tb0+30*tbl+0.2n+trp} {vdd-dvb} {tb0+30*tbl+1.5n} {vdd-dvb} {tb0+30*tbl+1.5n+trp} {vdd})
VBLB15 blb15 0 PWL(0 {vdd} {tb0+31*tbl+0.2n} {vdd} {tb0+31*tbl+0.2n+trp} {vdd-dvb} {tb0+31*tbl+1.5n} {vdd-dvb} {tb0+31*tbl+1.5n+trp} {vdd})
XA wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 q0 q1 q2 q3 q4 q5 q6 q7 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 pcb we rst rstb sae vdd vss array16
* the outputs loaded as the next stage loads them (5 fF, the Liberty's centre load)
CQB0 qb0 0 5f
CQB1 qb1 0 5f
CQB2 qb2 0 5f
CQB3 qb3 0 5f
CQB4 qb4 0 5f
CQB5 qb5 0 5f
CQB6 qb6 0 5f
CQB7 qb7 0 5f
CQB8 qb8 0 5f
CQB9 qb9 0 5f
CQB10 qb10 0 5f
CQB11 qb11 0 5f
CQB12 qb12 0 5f
CQB13 qb13 0 5f
CQB14 qb14 0 5f
CQB15 qb15 0 5f
CQ0 q0 0 5f
CQ1 q1 0 5f
CQ2 q2 0 5f
CQ3 q3 0 5f
CQ4 q4 0 5f
CQ5 q5 0 5f
CQ6 q6 0 5f
CQ7 q7 0 5f
.control
tran 10p $&tend 0 50p
rusage totiter traniter tranpoints
let k = 0
let ta = tw0 + 0*tin
let tb = ta + 0.5e-9 + 2.3e-9
meas tran q_wl0 integ i(vwl0) from=$&ta to=$&tb
let c = 1e15*abs(q_wl0)/vdd0
echo "RESULT c_wl0_ff $&c"
let ta = tw0 + 1*tin
let tb = ta + 0.5e-9 + 2.3e-9
meas tran q_wl1 integ i(vwl1) from=$&ta to=$&tb
let c = 1e15*abs(q_wl1)/vdd0
echo "RESULT c_wl1_ff $&c"
let ta = tw0 + 2*tin
let tb = ta + 0.5e-9 + 2.3e-9
meas tran q_wl2 integ i(vwl2) from=$&ta to=$&tb
let c = 1e15*abs(q_wl2)/vdd0
echo "RESULT c_wl2_ff $&c"
let ta = tw0 + 3*tin
let tb = ta + 0.5e-9 + 2.3e-9
meas tran q_wl3 integ i(vwl3) from=$&ta to=$&tb
let c = 1e15*abs(q_wl3)/vdd0
echo "RESULT c_wl3_ff $&c"
let ta = tw0 + 4*tin
let tb = ta + 0.5e-9 + 2.3e-9
meas tran q_wl4 integ i(vwl4) from=$&ta to=$&tb
let c = 1e15*abs(q_wl4)/vdd0
echo "RESULT c_wl4_ff $&c"
let ta = tw0 + 5*tin
let tb = ta + 0.5e-9 + 2.3e-9
meas tran q_wl5 integ i(vwl5) from=$&ta to=$&tb
let c = 1e15*abs(q_wl5)/vdd0
echo "RESULT c_wl5_ff $&c"
let ta = tw0 + 6*tin
let tb = ta + 0.5e-9 + 2.3e-9
meas tran q_wl6 integ i(vwl6) from=$&ta to=$&tb
let c = 1e15*abs(q_wl6)/vdd0
echo "RESULT c_wl6_ff $&c"
let ta = tw0 + 7*tin
let tb = ta + 0.5e-9 + 2.3e-9
meas tran q_wl7 integ i(vwl7) from=$&ta to=$&tb
let c = 1e15*abs(q_wl7)/vdd0
echo "RESULT c_wl7_ff $&c"
let ta = tw0 + 8*tin
let tb = ta + 0.5e-9 + 2.3e-9
meas tran q_wl8 integ i(vwl8) from=$&ta to=$&tb
let c = 1e15*abs(q_wl8)/vdd0
echo "RESULT c_wl8_ff $&c"
let ta = tw0 + 9*tin
let tb = ta + 0.5e-9 + 2.3e-9
meas tran q_wl9 integ i(vwl9) from=$&ta to=$&tb
let c = 1e15*abs(q_wl9)/vdd0
echo "RESULT c_wl9_ff $&c"
let ta = tw0 + 10*tin
let tb = ta + 0.5e-9 + 2.3e-9
meas tran q_wl10 integ i(vwl10) from=$&ta to=$&tb
let c = 1e15*abs(q_wl10)/vdd0
echo "RESULT c_wl10_ff $&c"
let ta = tw0 + 11*tin
let tb = ta + 0.5e-9 + 2.3e-9
meas tran q_wl11 integ i(vwl11) from=$&ta to=$&tb
let c = 1e15*abs(q_wl11)/vdd0
echo "RESULT c_wl11_ff $&c"
let ta = tw0 + 12*tin
let tb = ta + 0.5e-9 + 2.3e-9
meas tran q_wl12 integ i(vwl12) from=$&ta to=$&tb
let c = 1e15*abs(q_wl12)/vdd0
echo "RESULT c_wl12_ff $&c"
let ta = tw0 + 13*tin
let tb = ta + 0.5e-9 + 2.3e-9
meas tran q_wl13 integ i(vwl13) from=$&ta to=$&tb
let c = 1e15*abs(q_wl13)/vdd0
echo "RESULT c_wl13_ff $&c"
let ta = tw0 + 14*tin
let tb = ta + 0.5e-9 + 2.3e-9
meas tran q_wl14 integ i(vwl14) from=$&ta to=$&tb
let c = 1e15*abs(q_wl14)/vdd0
echo "RESULT c_wl14_ff $&c"
let ta = tw0 + 15*tin
let tb = ta + 0.5e-9 + 2.3e-9
meas tran q_wl15 integ i(vwl15) from=$&ta to=$&tb
let c = 1e15*abs(q_wl15)/vdd0
echo "RESULT c_wl15_ff $&c"
let ta = tw0 + 16*tin
let tb = ta + 0.5e-9 + 2.3e-9
meas tran q_d0 integ i(vd0) from=$&ta to=$&tb
let c = 1e15*abs(q_d0)/vdd0
echo "RESULT c_d0_ff $&c"
let ta = tw0 + 17*tin
let tb = ta + 0.5e-9 + 2.3e-9
meas tran q_d1 integ i(vd1) from=$&ta to=$&tb
let c = 1e15*abs(q_d1)/vdd0
echo "RESULT c_d1_ff $&c"
let ta = tw0 + 18*tin
let tb = ta + 0.5e-9 + 2.3e-9
meas tran q_d2 integ i(vd2) from=$&ta to=$&tb
let c = 1e15*abs(q_d2)/vdd0
echo "RESULT c_d2_ff $&c"
let ta = tw0 + 19*tin
let tb = ta + 0.5e-9 + 2.3e-9
meas tran q_d3 integ i(vd3) from=$&ta to=$&tb
let c = 1e15*abs(q_d3)/vdd0
echo "RESULT c_d3_ff $&c"
let ta = tw0 + 20*tin
let tb = ta + 0.5e-9 + 2.3e-9
meas tran q_d4 integ i(vd4) from=$&ta to=$&tb
let c = 1e15*abs(q_d4)/vdd0
echo "RESULT c_d4_ff $&c"
let ta = tw0 + 21*tin
let tb = ta + 0.5e-9 + 2.3e-9
meas tran q_d5 integ i(vd5) from=$&ta to=$&tb
let c = 1e15*abs(q_d5)/vdd0
echo "RESULT c_d5_ff $&c"
let ta = tw0 + 22*tin
let tb = ta + 0.5e-9 + 2.3e-9
meas tran q_d6 integ i(vd6) from=$&ta to=$&tb
let c = 1e15*abs(q_d6)/vdd0
echo "RESULT c_d6_ff $&c"
let ta = tw0 + 23*tin
let tb = ta + 0.5e-9 + 2.3e-9
meas tran q_d7 integ i(vd7) from=$&ta to=$&tb
let c = 1e15*abs(q_d7)/vdd0
echo "RESULT c_d7_ff $&c"
let ta = tw0 + 24*tin
let tb = ta + 0.5e-9 + 2.3e-9
meas tran q_d8 integ i(vd8) from=$&ta to=$&tb
let c = 1e15*abs(q_d8)/vdd0
echo "RESULT c_d8_ff $&c"
let ta = tw0 + 25*tin
let tb = ta + 0.5e-9 + 2.3e-9
meas tran q_d9 integ i(vd9) from=$&ta to=$&tb
let c = 1e15*abs(q_d9)/vdd0
echo "RESULT c_d9_ff $&c"
let ta = tw0 + 26*tin
let tb = ta + 0.5e-9 + 2.3e-9
meas tran q_d10 integ i(vd10) from=$&ta to=$&tb
let c = 1e15*abs(q_d10)/vdd0
echo "RESULT c_d10_ff $&c"
let ta = tw0 + 27*tin
let tb = ta + 0.5e-9 + 2.3e-9
meas tran q_d11 integ i(vd11) from=$&ta to=$&tb
let c = 1e15*abs(q_d11)/vdd0
echo "RESULT c_d11_ff $&c"
let ta = tw0 + 28*tin
let tb = ta + 0.5e-9 + 2.3e-9
meas tran q_d12 integ i(vd12) from=$&ta to=$&tb
let c = 1e15*abs(q_d12)/vdd0
echo "RESULT c_d12_ff $&c"
let ta = tw0 + 29*tin
let tb = ta + 0.5e-9 + 2.3e-9
meas tran q_d13 integ i(vd13) from=$&ta to=$&tb
let c = 1e15*abs(q_d13)/vdd0
echo "RESULT c_d13_ff $&c"
let ta = tw0 + 30*tin
let tb = ta + 0.5e-9 + 2.3e-9
meas tran q_d14 integ i(vd14) from=$&ta to=$&tb
let c = 1e15*abs(q_d14)/vdd0
echo "RESULT c_d14_ff $&c"
let ta = tw0 + 31*tin
let tb = ta + 0.5e-9 + 2.3e-9
meas tran q_d15 integ i(vd15) from=$&ta to=$&tb
let c = 1e15*abs(q_d15)/vdd0
echo "RESULT c_d15_ff $&c"
let ta = tw0 + 32*tin
let tb = ta + 0.5e-9 + 2.3e-9
meas tran q_pcb integ i(vpcb) from=$&ta to=$&tb
let c = 1e15*abs(q_pcb)/vdd0
echo "RESULT c_pcb_ff $&c"
let ta = tw0 + 33*tin
let tb = ta + 0.5e-9 + 2.3e-9
meas tran q_we integ i(vwe) from=$&ta to=$&tb
let c = 1e15*abs(q_we)/vdd0
echo "RESULT c_we_ff $&c"
let ta = tw0 + 34*tin
let tb = ta + 0.5e-9 + 2.3e-9
meas tran q_rst integ i(vrst) from=$&ta to=$&tb
let c = 1e15*abs(q_rst)/vdd0
echo "RESULT c_rst_ff $&c"
let ta = tw0 + 35*tin
let tb = ta + 0.5e-9 + 2.3e-9
meas tran q_rstb integ i(vrstb) from=$&ta to=$&tb
let c = 1e15*abs(q_rstb)/vdd0
echo "RESULT c_rstb_ff $&c"
let ta = tw0 + 36*tin
let tb = ta + 0.5e-9 + 2.3e-9
meas tran q_sae integ i(vsae) from=$&ta to=$&tb
let c = 1e15*abs(q_sae)/vdd0
echo "RESULT c_sae_ff $&c"
let ta = tb0 + 0*tbl
let tb = ta + 0.2e-9 + 1.2e-9
meas tran q_bl0 integ i(vbl0) from=$&ta to=$&tb
let c = 1e15*abs(q_bl0)/dvb
echo "RESULT c_bl0_ff $&c"
let ta = tb0 + 1*tbl
let tb = ta + 0.2e-9 + 1.2e-9
meas tran q_blb0 integ i(vblb0) from=$&ta to=$&tb
let c = 1e15*abs(q_blb0)/dvb
echo "RESULT c_blb0_ff $&c"
let ta = tb0 + 2*tbl
let tb = ta + 0.2e-9 + 1.2e-9
meas tran q_bl1 integ i(vbl1) from=$&ta to=$&tb
let c = 1e15*abs(q_bl1)/dvb
echo "RESULT c_bl1_ff $&c"
let ta = tb0 + 3*tbl
let tb = ta + 0.2e-9 + 1.2e-9
meas tran q_blb1 integ i(vblb1) from=$&ta to=$&tb
let c = 1e15*abs(q_blb1)/dvb
echo "RESULT c_blb1_ff $&c"
let ta = tb0 + 4*tbl
let tb = ta + 0.2e-9 + 1.2e-9
meas tran q_bl2 integ i(vbl2) from=$&ta to=$&tb
let c = 1e15*abs(q_bl2)/dvb
echo "RESULT c_bl2_ff $&c"
let ta = tb0 + 5*tbl
let tb = ta + 0.2e-9 + 1.2e-9
meas tran q_blb2 integ i(vblb2) from=$&ta to=$&tb
let c = 1e15*abs(q_blb2)/dvb
echo "RESULT c_blb2_ff $&c"
let ta = tb0 + 6*tbl
let tb = ta + 0.2e-9 + 1.2e-9
meas tran q_bl3 integ i(vbl3) from=$&ta to=$&tb
let c = 1e15*abs(q_bl3)/dvb
echo "RESULT c_bl3_ff $&c"
let ta = tb0 + 7*tbl
let tb = ta + 0.2e-9 + 1.2e-9
meas tran q_blb3 integ i(vblb3) from=$&ta to=$&tb
let c = 1e15*abs(q_blb3)/dvb
echo "RESULT c_blb3_ff $&c"
let ta = tb0 + 8*tbl
let tb = ta + 0.2e-9 + 1.2e-9
meas tran q_bl4 integ i(vbl4) from=$&ta to=$&tb
let c = 1e15*abs(q_bl4)/dvb
echo "RESULT c_bl4_ff $&c"
let ta = tb0 + 9*tbl
let tb = ta + 0.2e-9 + 1.2e-9
meas tran q_blb4 integ i(vblb4) from=$&ta to=$&tb
let c = 1e15*abs(q_blb4)/dvb
echo "RESULT c_blb4_ff $&c"
let ta = tb0 + 10*tbl
let tb = ta + 0.2e-9 + 1.2e-9
meas tran q_bl5 integ i(vbl5) from=$&ta to=$&tb
let c = 1e15*abs(q_bl5)/dvb
echo "RESULT c_bl5_ff $&c"
let ta = tb0 + 11*tbl
let tb = ta + 0.2e-9 + 1.2e-9
meas tran q_blb5 integ i(vblb5) from=$&ta to=$&tb
let c = 1e15*abs(q_blb5)/dvb
echo "RESULT c_blb5_ff $&c"
let ta = tb0 + 12*tbl
let tb = ta + 0.2e-9 + 1.2e-9
meas tran q_bl6 integ i(vbl6) from=$&ta to=$&tb
let c = 1e15*abs(q_bl6)/dvb
echo "RESULT c_bl6_ff $&c"
let ta = tb0 + 13*tbl
let tb = ta + 0.2e-9 + 1.2e-9
meas tran q_blb6 integ i(vblb6) from=$&ta to=$&tb
let c = 1e15*abs(q_blb6)/dvb
echo "RESULT c_blb6_ff $&c"
let ta = tb0 + 14*tbl
let tb = ta + 0.2e-9 + 1.2e-9
meas tran q_bl7 integ i(vbl7) from=$&ta to=$&tb
let c = 1e15*abs(q_bl7)/dvb
echo "RESULT c_bl7_ff $&c"
let ta = tb0 + 15*tbl
let tb = ta + 0.2e-9 + 1.2e-9
meas tran q_blb7 integ i(vblb7) from=$&ta to=$&tb
let c = 1e15*abs(q_blb7)/dvb
echo "RESULT c_blb7_ff $&c"
let ta = tb0 + 16*tbl
let tb = ta + 0.2e-9 + 1.2e-9
meas tran q_bl8 integ i(vbl8) from=$&ta to=$&tb
let c = 1e15*abs(q_bl8)/dvb
echo "RESULT c_bl8_ff $&c"
let ta = tb0 + 17*tbl
let tb = ta + 0.2e-9 + 1.2e-9
meas tran q_blb8 integ i(vblb8) from=$&ta to=$&tb
let c = 1e15*abs(q_blb8)/dvb
echo "RESULT c_blb8_ff $&c"
let ta = tb0 + 18*tbl
let tb = ta + 0.2e-9 + 1.2e-9
meas tran q_bl9 integ i(vbl9) from=$&ta to=$&tb
let c = 1e15*abs(q_bl9)/dvb
echo "RESULT c_bl9_ff $&c"
let ta = tb0 + 19*tbl
let tb = ta + 0.2e-9 + 1.2e-9
meas tran q_blb9 integ i(vblb9) from=$&ta to=$&tb
let c = 1e15*abs(q_blb9)/dvb
echo "RESULT c_blb9_ff $&c"
let ta = tb0 + 20*tbl
let tb = ta + 0.2e-9 + 1.2e-9
meas tran q_bl10 integ i(vbl10) from=$&ta to=$&tb
let c = 1e15*abs(q_bl10)/dvb
echo "RESULT c_bl10_ff $&c"
let ta = tb0 + 21*tbl
let tb = ta + 0.2e-9 + 1.2e-9
meas tran q_blb10 integ i(vblb10) from=$&ta to=$&tb
let c = 1e15*abs(q_blb10)/dvb
echo "RESULT c_blb10_ff $&c"
let ta = tb0 + 22*tbl
let tb = ta + 0.2e-9 + 1.2e-9
meas tran q_bl11 integ i(vbl11) from=$&ta to=$&tb
let c = 1e15*abs(q_bl11)/dvb
echo "RESULT c_bl11_ff $&c"
let ta = tb0 + 23*tbl
let tb = ta + 0.2e-9 + 1.2e-9
meas tran q_blb11 integ i(vblb11) from=$&ta to=$&tb
let c = 1e15*abs(q_blb11)/dvb
echo "RESULT c_blb11_ff $&c"
let ta = tb0 + 24*tbl
let tb = ta + 0.2e-9 + 1.2e-9
meas tran q_bl12 integ i(vbl12) from=$&ta to=$&tb
let c = 1e15*abs(q_bl12)/dvb
echo "RESULT c_bl12_ff $&c"
let ta = tb0 + 25*tbl
let tb = ta + 0.2e-9 + 1.2e-9
meas tran q_blb12 integ i(vblb12) from=$&ta to=$&tb
let c = 1e15*abs(q_blb12)/dvb
echo "RESULT c_blb12_ff $&c"
let ta = tb0 + 26*tbl
let tb = ta + 0.2e-9 + 1.2e-9
meas tran q_bl13 integ i(vbl13) from=$&ta to=$&tb
let c = 1e15*abs(q_bl13)/dvb
echo "RESULT c_bl13_ff $&c"
let ta = tb0 + 27*tbl
let tb = ta + 0.2e-9 + 1.2e-9
meas tran q_blb13 integ i(vblb13) from=$&ta to=$&tb
let c = 1e15*abs(q_blb13)/dvb
echo "RESULT c_blb13_ff $&c"
let ta = tb0 + 28*tbl
let tb = ta + 0.2e-9 + 1.2e-9
meas tran q_bl14 integ i(vbl14) from=$&ta to=$&tb
let c = 1e15*abs(q_bl14)/dvb
echo "RESULT c_bl14_ff $&c"
let ta = tb0 + 29*tbl
let tb = ta + 0.2e-9 + 1.2e-9
meas tran q_blb14 integ i(vblb14) from=$&ta to=$&tb
let c = 1e15*abs(q_blb14)/dvb
echo "RESULT c_blb14_ff $&c"
let ta = tb0 + 30*tbl
let tb = ta + 0.2e-9 + 1.2e-9
meas tran q_bl15 integ i(vbl15) from=$&ta to=$&tb
let c = 1e15*abs(q_bl15)/dvb
echo "RESULT c_bl15_ff $&c"
let ta = tb0 + 31*tbl
let tb = ta + 0.2e-9 + 1.2e-9
meas tran q_blb15 integ i(vblb15) from=$&ta to=$&tb
let c = 1e15*abs(q_blb15)/dvb
echo "RESULT c_blb15_ff $&c"
.endc
.end
