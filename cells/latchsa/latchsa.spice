* latchsa -- conventional clocked latch sense amplifier (SAE high = sense).
*  SAE low : PMOS isolation MI1/MI2 pass BL/BLB onto the latch nodes S/SB, tail off.
*  SAE high: isolation opens, tail MT turns on, cross-coupled inverters
*            (MN1/MP1 -> S, MN2/MP2 -> SB) regenerate the captured difference.
*  Q = NOT SB (MO1/MO2): Q = 1 when BL > BLB. The output inverter is skewed to a low trip
*  point (strong NMOS, weak PMOS) so Q does not follow a falling BLB before the strobe.
*  MD1/MD2 is a matching dummy load on S.
.subckt latchsa BL BLB SAE Q VDD VSS
XMI1 BL  SAE S  VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMI2 BLB SAE SB VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMP1 S  SB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMP2 SB S  VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMN1 S  SB T   VSS sg13_lv_nmos w=0.60u l=0.20u ng=1
XMN2 SB S  T   VSS sg13_lv_nmos w=0.60u l=0.20u ng=1
XMT  T  SAE VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XMO1 Q  SB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XMO2 Q  SB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMD1 SD S  VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XMD2 SD S  VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
.ends latchsa
