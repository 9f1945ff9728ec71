* nsrsa2 -- the NSR-SA, version 2 (issue 49; schematic: no layout yet, the column's signed-off amplifier is
* still cells/nsrsa). The circuit of cells/nsrsa (its header describes every node) with these changes, chosen
* from the candidates in analysis/hand_report.md ("The amplifier, version 2") and analysis/nsrsa2_candidates.md:
*  1. the output stage sized for its real load (the next stage and 5 fF, as the column uses QB): M5/M6 1.5 um
*     (series PMOS, was 0.3), M8 3.0 um (was 0.7), M9 0.4 um (was 0.3). M8 keeps the NOR's trip below Y's reset
*     level with the wider PMOS (at 2.0 um the no-step polarity bench flipped at ss_cold: QB high through reset).
*  2. inverter 2 (M3/M4) at L 0.35 um and inverter 1 (M1/M2) at L 0.3 um (were 0.25): less reset current through
*     both self-biased stages (the reset power at ff_hot is the design's largest).
*  3. C1 of 20 unit capacitors (was 17): the offset step VDD*CK/C_A is about 15 % smaller, which lowers the
*     threshold at every corner by a similar fraction (the slow corners most in mV). C1 + CK + 2 dummies are
*     23 units against the 20 places of today's drawn array: the layout (issue #22) needs one more row of two.
*  4. MD1/MD2 at L 0.92 um (was 1.0): the wider output gates (change 1) load D1 and made the offset step land
*     later; the shorter delay devices put it back before the precharge turns off at ss (step margin row).
* No bias: the tailed variants (a shared bias) were faster and flatter on six corners but flipped at ff_hot
* (hand report), so the inverters still self-bias at their trip points.
* Ports as cells/nsrsa: BL RST RSTB QB VDD VSS. Its benches run it with today's extracted coupling capacitances
* added between the same nets (flow/wire_est.tcl); figures: reports/spec_nsrsa2.txt (make v2).
.subckt nsrsa2 BL RST RSTB QB VDD VSS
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
XC1_18 A BL cap_cmim w=1.16u l=1.16u
XC1_19 A BL cap_cmim w=1.16u l=1.16u
XC1_20 A BL cap_cmim w=1.16u l=1.16u
XM1  X A VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1
XM2  X A VDD VDD sg13_lv_pmos w=0.6u l=0.3u ng=1
XMR1 A RSTB X VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMR1N A RST X VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XC2_01 X B cap_cmim w=1.64u l=2.92u
XM3  Y B VSS VSS sg13_lv_nmos w=0.15u l=0.35u ng=1
XM4  Y B VDD VDD sg13_lv_pmos w=0.3u l=0.35u ng=1
XMR2 B RST Y VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMR2P B RSTB Y VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XM7  A X Y VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMD1 D1 RSTB VSS VSS sg13_lv_nmos w=0.15u l=0.92u ng=1
XMD2 D1 RSTB VDD VDD sg13_lv_pmos w=0.15u l=0.92u ng=1
XMD3 D D1 VSS VSS sg13_lv_nmos w=0.15u l=0.35u ng=1
XMD4 D D1 VDD VDD sg13_lv_pmos w=0.3u l=0.35u ng=1
XCK  A D cap_cmim w=1.16u l=1.16u
* dummy unit capacitors at both ends of the A-plate array (both plates on A: no charge)
XCD_1 A A cap_cmim w=1.16u l=1.16u
XCD_2 A A cap_cmim w=1.16u l=1.16u
XM5  QP Y VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XM6  QB D1 QP VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XM8  QB Y VSS VSS sg13_lv_nmos w=3.0u l=0.13u ng=1
XM9  QB D1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
.ends nsrsa2
