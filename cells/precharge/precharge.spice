* precharge -- bitline precharge and equalise (PCB low = precharge to VDD).
*  MP1/MP2 pull BL/BLB to VDD, MPE equalises BL-BLB. Sized for 60 fF in < 1 ns; MP1/MP2 0.9 um (was 0.6): BL back at VDD sooner after a write
*  leaves the NSR-SA reset more time to re-settle node A (t_RST, nsrsa_wthreshold).
.subckt precharge BL BLB PCB VDD
XMP1 BL  PCB VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
XMP2 BLB PCB VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
XMPE BL  PCB BLB VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
.ends precharge
