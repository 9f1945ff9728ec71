* nsrsa -- offset-compensated non-strobed regenerative sense amplifier (SG13G2, 1.2 V)
* Port of Verma & Chandrakasan, ISSCC 2008 21.3. Sizes from analysis/hand.tcl.
*  BL  -> C1 -> A : inverter 1 (M1/M2) -> X -> C2 -> B : inverter 2 (M3/M4) -> Y
*  MR1 PMOS reset switch A-X (gate RSTB), MR2 NMOS reset switch B-Y (gate RST):
*      their charge injection raises A and lowers B, i.e. opposes regeneration.
*      Each has a 0.15 um partner of the other type (MR1N, MR2P) so the switch still
*      conducts near mid-rail under body effect at ss/1.08 V; the 0.6 um PMOS (0.5 um NMOS) device
*      dominates the injection, keeping the paper's polarity.
*  M7  NMOS positive feedback: drain A, gate X, source Y.
*  CK  offset step: a delayed copy of RSTB (MD1..MD4) lifts A by VDD*CK/C1 of
*      BL-referred margin after reset, which sets the flip threshold.
*  Capacitors are unit cap_cmim 1.16 x 1.16 um (just above MIM.f 1.30 um2): C1 = 17 units,
*  CK = 1 unit, 2 dummies; C2 is one 1.64 x 2.92 um MiM (7.3 fF: X couples to B fast enough at
*  ss_cold); V_thr = VDD/17 by unit ratio (+ injection, precharge kick, D1 stub). Top plate (PLUS) of
*  C1, CK and the dummies is A (one TopMetal1 net for the 2 x 10 array, A shielded by the bottom
*  plates), of C2 is X. TopMetal1 width/space (1.64 um) allows one top net per row in 5.52 um.
*  M5/M8 output inverter Y -> QB (skewed low trip, M8 0.7 um: below Y's reset level at every
*      corner, so QB stays low at release even with the step disabled); M6/M9, gated by the first
*      delay stage D1 (MD1/MD2 L 1.0 um: the step lands late, X and Y run away less before WL),
*      hold QB low through reset and until the offset step lands.
.subckt nsrsa BL RST RSTB QB VDD VSS
XC1_01 A BL cap_cmim w=1.16u l=1.16u
XC1_02 A BL cap_cmim w=1.16u l=1.16u
XC1_03 A BL cap_cmim w=1.16u l=1.16u
XC1_04 A BL cap_cmim w=1.16u l=1.16u
XC1_05 A BL cap_cmim w=1.16u l=1.16u
XC1_06 A BL cap_cmim w=1.16u l=1.16u
XC1_07 A BL cap_cmim w=1.16u l=1.16u
XC1_08 A BL cap_cmim w=1.16u l=1.16u
XC1_09 A BL cap_cmim w=1.16u l=1.16u
XC1_10 A BL cap_cmim w=1.16u l=1.16u
XC1_11 A BL cap_cmim w=1.16u l=1.16u
XC1_12 A BL cap_cmim w=1.16u l=1.16u
XC1_13 A BL cap_cmim w=1.16u l=1.16u
XC1_14 A BL cap_cmim w=1.16u l=1.16u
XC1_15 A BL cap_cmim w=1.16u l=1.16u
XC1_16 A BL cap_cmim w=1.16u l=1.16u
XC1_17 A BL cap_cmim w=1.16u l=1.16u
XM1  X A VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1
XM2  X A VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1
XMR1 A RSTB X VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMR1N A RST X VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XC2_01 X B cap_cmim w=1.64u l=2.92u
XM3  Y B VSS VSS sg13_lv_nmos w=0.15u l=0.25u ng=1
XM4  Y B VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1
XMR2 B RST Y VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMR2P B RSTB Y VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XM7  A X Y VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMD1 D1 RSTB VSS VSS sg13_lv_nmos w=0.15u l=1.0u ng=1
XMD2 D1 RSTB VDD VDD sg13_lv_pmos w=0.15u l=1.0u ng=1
XMD3 D D1 VSS VSS sg13_lv_nmos w=0.15u l=0.35u ng=1
XMD4 D D1 VDD VDD sg13_lv_pmos w=0.3u l=0.35u ng=1
XCK  A D cap_cmim w=1.16u l=1.16u
* dummy unit capacitors at both ends of the A-plate array (both plates on A: no charge)
XCD_1 A A cap_cmim w=1.16u l=1.16u
XCD_2 A A cap_cmim w=1.16u l=1.16u
XM5  QP Y VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XM6  QB D1 QP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XM8  QB Y VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XM9  QB D1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends nsrsa
