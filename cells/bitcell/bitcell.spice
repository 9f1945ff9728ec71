* bitcell -- 6T SRAM cell (SG13G2 LV devices, 1.2 V). Internal nodes Q (BL side), QB.
*  Access  MA1/MA2 : W/L = 0.30/0.13  -> 2.31
*  Pull-dn MN1/MN2 : W/L = 0.60/0.13  -> 4.62   cell ratio  PD/access = 2.0
*  Pull-up MP1/MP2 : W/L = 0.15/0.13  -> 1.15   pull-up ratio PU/access = 0.5
*  All W >= 0.15u, L = 0.13u (single finger, layout-friendly).
.subckt bitcell BL BLB WL VDD VSS
XMA1 BL  WL Q  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMA2 BLB WL QB VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMN1 Q  QB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XMN2 QB Q  VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XMP1 Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMP2 QB Q  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends bitcell
