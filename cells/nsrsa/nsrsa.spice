* nsrsa -- offset-compensated non-strobed regenerative sense amplifier (SG13G2, 1.2 V)
* Port of Verma & Chandrakasan, ISSCC 2008 21.3. Sizes from analysis/hand.tcl.
*  BL  -> C1 -> A : inverter 1 (M1/M2) -> X -> C2 -> B : inverter 2 (M3/M4) -> Y
*  MR1 PMOS reset switch A-X (gate RSTB), MR2 NMOS reset switch B-Y (gate RST):
*      their charge injection raises A and lowers B, i.e. opposes regeneration.
*      Each has a 0.15 um partner of the other type (MR1N, MR2P) so the switch still
*      conducts near mid-rail under body effect at ss/1.08 V; the 0.5 um device
*      dominates the injection, keeping the paper's polarity.
*  M7  NMOS positive feedback: drain A, gate X, source Y.
*  CK  offset step: a delayed copy of RSTB (MD1..MD4) lifts A by VDD*CK/C1 of
*      BL-referred margin after reset, which sets the flip threshold.
*  M5/M8 output inverter Y -> QB (skewed low trip); M6/M9, gated by the first
*      delay stage D1, hold QB low through reset and until the offset step lands.
.subckt nsrsa BL RST RSTB QB VDD VSS
XC1  BL A cap_cmim w=4.6u l=4.6u
XM1  X A VSS VSS sg13_lv_nmos w=0.15u l=0.25u ng=1
XM2  X A VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1
XMR1 A RSTB X VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMR1N A RST X VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XC2  X B cap_cmim w=1.5u l=1.5u
XM3  Y B VSS VSS sg13_lv_nmos w=0.15u l=0.25u ng=1
XM4  Y B VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1
XMR2 B RST Y VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMR2P B RSTB Y VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XM7  A X Y VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMD1 D1 RSTB VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XMD2 D1 RSTB VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1
XMD3 D D1 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XMD4 D D1 VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1
XCK  D A cap_cmim w=1.14u l=1.14u
XM5  QP Y VDD VDD sg13_lv_pmos w=0.3u l=0.6u ng=1
XM6  QB D1 QP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XM8  QB Y VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XM9  QB D1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends nsrsa
