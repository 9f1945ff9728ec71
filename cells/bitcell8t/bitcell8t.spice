* bitcell8t -- 8T SRAM cell: the 6T core of cells/bitcell (same devices, same sizes) plus a
*  decoupled read port. Internal nodes Q (BL side), QB, RN (between the two read devices).
*  Core     MA1/MA2 0.30/0.13, MN1/MN2 0.60/0.13, MP1/MP2 0.15/0.13 (as cells/bitcell/bitcell.spice)
*  Read     MR1 (gate RWL, drain RBL) in series with MR2 (gate QB, source VSS): RBL discharges
*           when the cell stores 0 on the BL side (Q = 0, QB = 1), as BL does in a 6T read.
*           W/L = 0.40/0.13 each: 80 uA at tt, 1.2 V (RBL = RWL = VDD), against 83 uA of the
*           6T read (BL = WL = VDD through MA1 + MN1); the core never sees the read bitline.
.subckt bitcell8t BL BLB WL RBL RWL VDD VSS
XMA1 BL  WL Q  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMA2 BLB WL QB VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMN1 Q  QB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XMN2 QB Q  VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XMP1 Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMP2 QB Q  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMR1 RBL RWL RN VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XMR2 RN  QB VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
.ends bitcell8t
