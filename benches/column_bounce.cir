* column_bounce -- sixteen columns read together on the tile's supply network: the bounce at each NSR-SA,
* and the read of a 0 as it is used (WL-to-QB at the worst cell position, the word line from a row driver of
* kit devices, QB loaded by the next stage).
* budget: points=4000 iterations=12000 (per analysis, flow/ngspice.tcl: about 4x the most seen)
* Supplies: the ideal source -> the stated package and pad (e_rpkg, e_lpkg in series, each of VDD and VSS;
*   e_cdec in series with its e_rdec across the macro's pins: the decoupling the chip sets beside it;
*   obra::environ, flow/common.tcl) -> the macro's VDD / VSS pins (vddp, vssp) -> the drawn straps and rails
*   measured on the tile's GDS (flow/rails.tcl: the kit's high-end sheet and via resistances at every corner,
*   scaled to the corner's temperature: build/array16/rails_<corner>.txt): the strap from the pin to the odd
*   amplifier row's junction (r_vstrap_top / r_gstrap_top), on to the even row's (r_vstrap_mid; on VSS split at
*   the write-driver strap's junction: r_gstrap_mw, then r_gstrap_we), the junction's via cuts (r_vjunc_o/e,
*   r_gjunc_o/e), the extension to the row's last amplifier (r_vext_o/e, r_gext_o/e, plus half a pitch of rail
*   to the cell's centre) and the rail between neighbouring amplifiers (r_vrail / r_grail per 5.52 um pitch).
*   Even-column amplifiers form the row below the bitlines (column 0 at the left, 14 at the right, next to the
*   strap), odd-column ones the row above (1 ... 15).
* The cells' return (as drawn, cells/array16/array16_layout.tcl): each column's VSS Metal2 runs through its
*   bitcells to the write-driver row, where a via2-3-4 stack (r_gwstack) lands it on the Metal5 strap across
*   that row (r_gwrail per column pitch, r_gwext from column 15 to the junction), which joins the Metal4 VSS
*   strap through its via4 cuts (r_gwjunc) between the two amplifier rows' junctions: the selected cell's read
*   current (at the far end of its bitline: 128 x r_vss_cell of the column's VSS Metal2) and the write
*   driver's return there and raise the VSS strap the amplifiers share. The precharges, the leaking cells'
*   storage node, the row driver and the next stage take VDD / VSS at the pins.
* One column (subckt bcol): the selected cell at the FAR end of a 128-cell bitline: BL and BLB each 8 RC
*   segments of 16 cells (r_bl_cell x 16, the extracted lumped load cbl / 8 each, bitcell_blcap), the
*   precharge, the write driver (D, WE low) and the NSR-SA at the near end, with the leakage device XLK
*   standing for the 126 unselected cells (clk each, bitcell_blcap); QB drives the next stage the datasheet
*   names: an inverter of kit devices (nmos e_wqn, pmos e_wqp, L 0.13 um) plus e_cq (the library's
*   max_capacitance) to VSS (obra::environ).
* Word line: one row of 16 real cells (the selected cell of each column), 16 segments of r_wl_cell from the
*   row driver at the left (column 0) to column 15; the driver: an input edge of 100 ps (the decoder's
*   output) into an inverter (nmos 0.5 / pmos 1.0 um) and the word-line inverter (nmos 1.5 / pmos 3.0 um,
*   L 0.13 um) sized for the row's 32 access gates and wire.
* Protocol (obra::protocol): reset held from the operating point (precharge on, RST high, RSTB low: the state
*   p_rst of reset settles to), release at trel, the driver's input rises p_rw later (twi), the precharge
*   turns off p_pw before twi, the word line held p_wl; every column sees the same edges (16 amplifiers
*   leave reset together).
* Patterns (one transient each, the stored data by .ic): pat 0: every selected cell stores 0 on the BL
*   side, every column reads a 0 (16 amplifiers flip, the other 126 cells of each column store 1: no
*   leakage helps the read); pat 1: every selected cell stores 1, every column reads a 1 (the 126 other
*   cells store 0 and leak from BL).
* Nominal (nmc = 0), both patterns. Figures: per column k: bounce0_<k> / bounce1_<k> (mV, pattern 0 / 1: the
*   worst droop of the amplifier's own VDD - VSS below its value 20 ps before the release, from then to WL 50 %
*   + p_acc, WL 50 % at the driver's output, the macro's WL pin), over0_<k> / over1_<k> (mV: the largest rise
*   above that value over the same window), droop0_<k> / droop1_<k> (mV: VDD less that supply just before the
*   release: the reset current's IR drop), tq_<k> (ps, pattern 0: WL 50 % to QB<k> 50 % rising; a QB still
*   below VDD/2 at the transient's end, p_wl + 0.5 ns after the driver's input (2.5 ns: past the word line's fall that
*   the replay needs, flow/bounce_replay.tcl, and past the 2 ns limit), gives that bound and counts in n_late);
*   bounce_mv (the worst droop over both patterns and 16 columns), bounce_col, bounce_pat (where),
*   bounce_over_mv, over_col, over_pat (the largest overshoot, where), droop_mv (largest IR drop), t_wl_qb_ps
*   (the largest tq_<k>), t_wl_qb_col, n_late, t_wl_far_ps (WL 50 % at column 15 after the pin's), trel_ps,
*   read_ok (1: every QB above VDD/2 at WL 50 % + p_acc in pattern 0 and below VDD/2 from the release to then
*   in pattern 1), n_col (16).
* Monte Carlo (nmc > 0, the _mismatch sections: every column's cells, amplifier, driver and next stage draw
*   their own devices): nmc draws of sixteen columns, pattern 0 only (the read of a 0: WL-to-QB), one transient
*   a draw after setseed and a reset (draw d depends only on seed and d). Figures: t_wl_qb_mean_ps,
*   t_wl_qb_sigma_ps (sample standard deviation, N-1, over the nmc x 16 columns), t_wl_qb_m3s_ps (mean +
*   3 sigma), t_wl_qb_max_ps (the worst column), t_wl_qb_col (its column), t_wl_qb_draw (its draw), n_late,
*   read_ok, nsamp (columns: nmc x 16), ndraw, seed, n_col; per column "SAMPLE i tq_ps" (i = 16 x draw + column).
* The replay (nominal): the supply of the amplifier with the worst droop (bounce_col, bounce_pat) and of the one
*   with the largest overshoot (over_col, over_pat), with the pins' supply, over the run are written to
*   bounce_wave.txt and bounce_wave_over.txt in the run folder (columns: time, v(vs), v(gs), v(vddp), v(vssp))
*   for flow/bounce_replay.tcl (-sign dn / up), which makes the supply the threshold and no-flip benches replay.
* Parameters (no defaults: each comes from its file): cbl, clk (bitcell_blcap), r_* and n_amp (rails_<corner>,
*   flow/rails.tcl: n_amp, the amplifier placements measured on the tile, must be this deck's 16 columns, else
*   the deck stops), e_* (obra::environ: the stated package, decoupling and next stage); nmc, seed (flow/bench.tcl).
.include setup.inc
.param pat=0
.param trel=1n
.param twi={trel+p_rw}
.param tend={twi+p_wl+0.5n}
VSRC vsrc 0 {vdd}
RPV vsrc vpk {e_rpkg}
LPV vpk vddp {e_lpkg}
RPG 0 gpk {e_rpkg}
LPG gpk vssp {e_lpkg}
CDEC vddp xdec {e_cdec}
RDEC xdec vssp {e_rdec}
* strap and rails, VDD (both rows share the strap from the pin to row o's junction; an amplifier's node sits
* at its cell's centre: the extension runs on half a pitch of rail to the row's last amplifier)
RVST vddp svo {r_vstrap_top}
RVSM svo sve {r_vstrap_mid}
RVJO svo jvo {r_vjunc_o}
RVJE sve jve {r_vjunc_e}
RVXO jvo vs15 {r_vext_o + r_vrail/2}
RVXE jve vs14 {r_vext_e + r_vrail/2}
RVO13 vs15 vs13 {r_vrail}
RVO11 vs13 vs11 {r_vrail}
RVO9 vs11 vs9 {r_vrail}
RVO7 vs9 vs7 {r_vrail}
RVO5 vs7 vs5 {r_vrail}
RVO3 vs5 vs3 {r_vrail}
RVO1 vs3 vs1 {r_vrail}
RVE12 vs14 vs12 {r_vrail}
RVE10 vs12 vs10 {r_vrail}
RVE8 vs10 vs8 {r_vrail}
RVE6 vs8 vs6 {r_vrail}
RVE4 vs6 vs4 {r_vrail}
RVE2 vs4 vs2 {r_vrail}
RVE0 vs2 vs0 {r_vrail}
* strap and rails, VSS
RGST vssp sgo {r_gstrap_top}
RGSM sgo swd {r_gstrap_mw}
RGSW swd sge {r_gstrap_we}
RGJO sgo jgo {r_gjunc_o}
RGJE sge jge {r_gjunc_e}
RGXO jgo gs15 {r_gext_o + r_grail/2}
RGXE jge gs14 {r_gext_e + r_grail/2}
RGO13 gs15 gs13 {r_grail}
RGO11 gs13 gs11 {r_grail}
RGO9 gs11 gs9 {r_grail}
RGO7 gs9 gs7 {r_grail}
RGO5 gs7 gs5 {r_grail}
RGO3 gs5 gs3 {r_grail}
RGO1 gs3 gs1 {r_grail}
RGE12 gs14 gs12 {r_grail}
RGE10 gs12 gs10 {r_grail}
RGE8 gs10 gs8 {r_grail}
RGE6 gs8 gs6 {r_grail}
RGE4 gs6 gs4 {r_grail}
RGE2 gs4 gs2 {r_grail}
RGE0 gs2 gs0 {r_grail}
* the write-driver row's Metal5 strap, VSS of the cells and write drivers: its via4 junction on the Metal4 strap
* (swd), its end at column 15's via stack, then column by column to the left (node w<k> at column k's stack)
RGWJ swd jw {r_gwjunc}
RGWX jw w15 {r_gwext}
RGW14 w15 w14 {r_gwrail}
RGW13 w14 w13 {r_gwrail}
RGW12 w13 w12 {r_gwrail}
RGW11 w12 w11 {r_gwrail}
RGW10 w11 w10 {r_gwrail}
RGW9 w10 w9 {r_gwrail}
RGW8 w9 w8 {r_gwrail}
RGW7 w8 w7 {r_gwrail}
RGW6 w7 w6 {r_gwrail}
RGW5 w6 w5 {r_gwrail}
RGW4 w5 w4 {r_gwrail}
RGW3 w4 w3 {r_gwrail}
RGW2 w3 w2 {r_gwrail}
RGW1 w2 w1 {r_gwrail}
RGW0 w1 w0 {r_gwrail}
* control edges (50 ps), referred to the macro's VSS pin: the decoder and timing block that drive them sit on
* the same supply (sources referred to the ideal ground sent their gate currents back through the package
* inductance and moved both pins together by 60 mV)
VRST rst vssp PWL(0 {vdd} {trel} {vdd} {trel+50p} 0)
VRSTB rstb vssp PWL(0 0 {trel} 0 {trel+50p} {vdd})
VPCB pcb vssp PWL(0 0 {twi-p_pw-50p} 0 {twi-p_pw} {vdd})
VWI wli vssp PWL(0 0 {twi} 0 {twi+125p} {vdd} {twi+p_wl} {vdd} {twi+p_wl+125p} 0)
* the leaking cells' storage node: 0 V (they store 0 on the BL side, pat 1) or VDD (they store 1, pat 0)
VLK lk vssp {pat > 0 ? 0 : vdd}
* row driver: the decoder's 100 ps edge (10-90 % of a 125 ps ramp) into two inverters
XD1N wlb wli vssp vssp sg13_lv_nmos w=0.5u l=0.13u ng=1
XD1P wlb wli vddp vddp sg13_lv_pmos w=1.0u l=0.13u ng=1
XD2N wl0 wlb vssp vssp sg13_lv_nmos w=1.5u l=0.13u ng=1
XD2P wl0 wlb vddp vddp sg13_lv_pmos w=3.0u l=0.13u ng=1
RW1 wl0 wl1 {r_wl_cell}
RW2 wl1 wl2 {r_wl_cell}
RW3 wl2 wl3 {r_wl_cell}
RW4 wl3 wl4 {r_wl_cell}
RW5 wl4 wl5 {r_wl_cell}
RW6 wl5 wl6 {r_wl_cell}
RW7 wl6 wl7 {r_wl_cell}
RW8 wl7 wl8 {r_wl_cell}
RW9 wl8 wl9 {r_wl_cell}
RW10 wl9 wl10 {r_wl_cell}
RW11 wl10 wl11 {r_wl_cell}
RW12 wl11 wl12 {r_wl_cell}
RW13 wl12 wl13 {r_wl_cell}
RW14 wl13 wl14 {r_wl_cell}
RW15 wl14 wl15 {r_wl_cell}
.subckt bcol wl qb vs gs va ga rst rstb pcb lk gw
* the column's VSS: its via stack onto the Metal5 strap (gw), the write driver's VSS at the stack (gcw), the
* column's VSS Metal2 through the 128 cells to the selected one at the far end (gcs)
RGK gw gcw {r_gwstack}
RVC gcw gcs {128*r_vss_cell}
XS b8 c8 wl va gcs bitcell
RB1 b0 b1 {16*r_bl_cell}
RB2 b1 b2 {16*r_bl_cell}
RB3 b2 b3 {16*r_bl_cell}
RB4 b3 b4 {16*r_bl_cell}
RB5 b4 b5 {16*r_bl_cell}
RB6 b5 b6 {16*r_bl_cell}
RB7 b6 b7 {16*r_bl_cell}
RB8 b7 b8 {16*r_bl_cell}
CB1 b1 ga {(cbl - 126*clk)/8}
CB2 b2 ga {(cbl - 126*clk)/8}
CB3 b3 ga {(cbl - 126*clk)/8}
CB4 b4 ga {(cbl - 126*clk)/8}
CB5 b5 ga {(cbl - 126*clk)/8}
CB6 b6 ga {(cbl - 126*clk)/8}
CB7 b7 ga {(cbl - 126*clk)/8}
CB8 b8 ga {(cbl - 126*clk)/8}
RC1 c0 c1 {16*r_bl_cell}
RC2 c1 c2 {16*r_bl_cell}
RC3 c2 c3 {16*r_bl_cell}
RC4 c3 c4 {16*r_bl_cell}
RC5 c4 c5 {16*r_bl_cell}
RC6 c5 c6 {16*r_bl_cell}
RC7 c6 c7 {16*r_bl_cell}
RC8 c7 c8 {16*r_bl_cell}
CC1 c1 ga {cbl/8}
CC2 c2 ga {cbl/8}
CC3 c3 ga {cbl/8}
CC4 c4 ga {cbl/8}
CC5 c5 ga {cbl/8}
CC6 c6 ga {cbl/8}
CC7 c7 ga {cbl/8}
CC8 c8 ga {cbl/8}
XPC b0 c0 pcb va precharge
XWD b0 c0 ga ga va gcw wdrv
XLK b0 ga lk ga sg13_lv_nmos w=0.30u l=0.13u ng=1 m=126
XSA b0 rst rstb qb vs gs nsrsa
XQN qo qb ga ga sg13_lv_nmos w={e_wqn} l=0.13u ng=1
XQP qo qb va va sg13_lv_pmos w={e_wqp} l=0.13u ng=1
CQ qb ga {e_cq}
.ends bcol
XC0 wl0 qb0 vs0 gs0 vddp vssp rst rstb pcb lk w0 bcol
XC1 wl1 qb1 vs1 gs1 vddp vssp rst rstb pcb lk w1 bcol
XC2 wl2 qb2 vs2 gs2 vddp vssp rst rstb pcb lk w2 bcol
XC3 wl3 qb3 vs3 gs3 vddp vssp rst rstb pcb lk w3 bcol
XC4 wl4 qb4 vs4 gs4 vddp vssp rst rstb pcb lk w4 bcol
XC5 wl5 qb5 vs5 gs5 vddp vssp rst rstb pcb lk w5 bcol
XC6 wl6 qb6 vs6 gs6 vddp vssp rst rstb pcb lk w6 bcol
XC7 wl7 qb7 vs7 gs7 vddp vssp rst rstb pcb lk w7 bcol
XC8 wl8 qb8 vs8 gs8 vddp vssp rst rstb pcb lk w8 bcol
XC9 wl9 qb9 vs9 gs9 vddp vssp rst rstb pcb lk w9 bcol
XC10 wl10 qb10 vs10 gs10 vddp vssp rst rstb pcb lk w10 bcol
XC11 wl11 qb11 vs11 gs11 vddp vssp rst rstb pcb lk w11 bcol
XC12 wl12 qb12 vs12 gs12 vddp vssp rst rstb pcb lk w12 bcol
XC13 wl13 qb13 vs13 gs13 vddp vssp rst rstb pcb lk w13 bcol
XC14 wl14 qb14 vs14 gs14 vddp vssp rst rstb pcb lk w14 bcol
XC15 wl15 qb15 vs15 gs15 vddp vssp rst rstb pcb lk w15 bcol
.ic v(xc0.xs.q)={pat*vdd} v(xc1.xs.q)={pat*vdd} v(xc2.xs.q)={pat*vdd} v(xc3.xs.q)={pat*vdd}
+ v(xc4.xs.q)={pat*vdd} v(xc5.xs.q)={pat*vdd} v(xc6.xs.q)={pat*vdd} v(xc7.xs.q)={pat*vdd}
+ v(xc8.xs.q)={pat*vdd} v(xc9.xs.q)={pat*vdd} v(xc10.xs.q)={pat*vdd} v(xc11.xs.q)={pat*vdd}
+ v(xc12.xs.q)={pat*vdd} v(xc13.xs.q)={pat*vdd} v(xc14.xs.q)={pat*vdd} v(xc15.xs.q)={pat*vdd}
+ v(xc0.xs.qb)={(1-pat)*vdd} v(xc1.xs.qb)={(1-pat)*vdd} v(xc2.xs.qb)={(1-pat)*vdd} v(xc3.xs.qb)={(1-pat)*vdd}
+ v(xc4.xs.qb)={(1-pat)*vdd} v(xc5.xs.qb)={(1-pat)*vdd} v(xc6.xs.qb)={(1-pat)*vdd} v(xc7.xs.qb)={(1-pat)*vdd}
+ v(xc8.xs.qb)={(1-pat)*vdd} v(xc9.xs.qb)={(1-pat)*vdd} v(xc10.xs.qb)={(1-pat)*vdd} v(xc11.xs.qb)={(1-pat)*vdd}
+ v(xc12.xs.qb)={(1-pat)*vdd} v(xc13.xs.qb)={(1-pat)*vdd} v(xc14.xs.qb)={(1-pat)*vdd} v(xc15.xs.qb)={(1-pat)*vdd}
.control
* the column count the rails were measured for: this deck draws 16 columns
if n_amp <> 16
  echo "error: the rails file measured $&n_amp amplifier placements; this deck draws 16 columns"
  quit 1
end
* accumulators live in the const plot (made before any analysis) and are set by index
let trel = 1e-9
let twi = trel + p_rw
let tend = twi + p_wl + 0.5e-9
let trp = trel*1e12
echo "RESULT trel_ps $&trp"
echo "RESULT n_col 16"
let vh = vdd0/2
let t0 = trel - 20e-12
let tw1 = twi + p_acc
let nlate = 0
let acc = vector(11)
* acc: 0 droop max, 1 its column, 2 its pattern, 3 IR drop max, 4 WL-to-QB max, 5 its column, 6 read ok,
* 7 overshoot max, 8 its column, 9 its pattern, 10 the draw of the WL-to-QB max
let acc[0] = -1
let acc[1] = -1
let acc[2] = -1
let acc[3] = -1
let acc[4] = -1
let acc[5] = -1
let acc[6] = 1
let acc[7] = -1
let acc[8] = -1
let acc[9] = -1
let acc[10] = -1
let twl0 = 0
* nominal: patterns 0 and 1 (np = 2); Monte Carlo: nmc draws of pattern 0
let np = 2
let ismc = 0
if nmc > 0
  let np = nmc
  let ismc = 1
end
let tsum = 0
let tsq = 0
let nq = 0
let p = 0
if ismc > 0
  setseed $&seed
  reset
  stop after $obra_points
end
while p < np
  let pp = p
  if ismc > 0
    let pp = 0
  end
  if ismc = 0
    if p > 0
      alterparam pat=1
      reset
      stop after $obra_points
    end
  end
  tran 5p $&tend 0 20p
  rusage totiter traniter tranpoints
  if pp = 0
    meas tran twl when v(wl0)=$&vh rise=1
    meas tran twf when v(wl15)=$&vh rise=1
    let twl0[0] = twl
    let tw1[0] = twl + p_acc
    let tfar = (twf - twl)*1e12
    if ismc = 0
      echo "RESULT t_wl_far_ps $&tfar"
    end
  end
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if ismc = 0
      let sup = v(vs$k) - v(gs$k)
      meas tran vr_$k find sup at=$&t0
      let dsup = vr_$k - sup
      let usup = sup - vr_$k
      meas tran bm_$k max dsup from=$&t0 to=$&tw1
      meas tran um_$k max usup from=$&t0 to=$&tw1
      let bb = bm_$k*1e3
      let uu = um_$k*1e3
      let dd = (vdd0 - vr_$k)*1e3
      if bb > acc[0]
        let acc[0] = bb
        let acc[1] = $k
        let acc[2] = p
      end
      if uu > acc[7]
        let acc[7] = uu
        let acc[8] = $k
        let acc[9] = p
      end
      if dd > acc[3]
        let acc[3] = dd
      end
      if p = 0
        echo "RESULT bounce0_$k $&bb"
        echo "RESULT over0_$k $&uu"
        echo "RESULT droop0_$k $&dd"
      else
        echo "RESULT bounce1_$k $&bb"
        echo "RESULT over1_$k $&uu"
        echo "RESULT droop1_$k $&dd"
      end
    end
    if pp = 0
      meas tran qx_$k max v(qb$k) from=$&twl0 to=$&tend
      if qx_$k > vh
        meas tran tq_$k when v(qb$k)=$&vh rise=1 from=$&twl0
        let tt = (tq_$k - twl0)*1e12
      else
        let tt = (tend - twl0)*1e12
        let nlate[0] = nlate + 1
      end
      if ismc = 0
        echo "RESULT tq_$k $&tt"
      else
        let si = 16*p + $k
        echo "SAMPLE $&si $&tt"
      end
      let tsum[0] = tsum + tt
      let tsq[0] = tsq + tt*tt
      let nq[0] = nq + 1
      if tt > acc[4]
        let acc[4] = tt
        let acc[5] = $k
        let acc[10] = p
      end
      meas tran qe_$k find v(qb$k) at=$&tw1
      if qe_$k < vh
        let acc[6] = 0
      end
    else
      meas tran qm_$k max v(qb$k) from=$&trel to=$&tw1
      if qm_$k > vh
        let acc[6] = 0
      end
    end
  end
  if ismc > 0
    reset
    stop after $obra_points
  end
  let p = p + 1
end
let r0 = acc[0]
let r1 = acc[1]
let r2 = acc[2]
let r3 = acc[3]
let r4 = acc[4]
let r5 = acc[5]
let r6 = acc[6]
let r7 = acc[7]
let r8 = acc[8]
let r9 = acc[9]
let r10 = acc[10]
echo "RESULT t_wl_qb_col $&r5"
echo "RESULT read_ok $&r6"
echo "RESULT n_late $&nlate"
if ismc > 0
  let mean = tsum/nq
  let var = (tsq - nq*mean*mean)/(nq - 1)
  if var < 0
    let var = 0
  end
  let sig = sqrt(var)
  let m3s = mean + 3*sig
  echo "RESULT t_wl_qb_mean_ps $&mean"
  echo "RESULT t_wl_qb_sigma_ps $&sig"
  echo "RESULT t_wl_qb_m3s_ps $&m3s"
  echo "RESULT t_wl_qb_max_ps $&r4"
  echo "RESULT t_wl_qb_draw $&r10"
  echo "RESULT nsamp $&nq"
  echo "RESULT ndraw $&np"
  echo "RESULT seed $&seed"
else
  echo "RESULT bounce_mv $&r0"
  echo "RESULT bounce_col $&r1"
  echo "RESULT bounce_pat $&r2"
  echo "RESULT bounce_over_mv $&r7"
  echo "RESULT over_col $&r8"
  echo "RESULT over_pat $&r9"
  echo "RESULT droop_mv $&r3"
  echo "RESULT t_wl_qb_ps $&r4"
* the supply of the amplifier with the worst droop and of the one with the largest overshoot, and the pins',
* over the run, for the replay (flow/bounce_replay.tcl)
  setplot const
  foreach w 0 1
    if $w = 0
      let wc = acc[1]
      let wp = acc[2]
      set wf = bounce_wave.txt
    else
      let wc = acc[8]
      let wp = acc[9]
      set wf = bounce_wave_over.txt
    end
    if wp = 0
      setplot tran1
    else
      setplot tran2
    end
    foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      if $k = wc
        wrdata $wf v(vs$k) v(gs$k) v(vddp) v(vssp)
      end
    end
    setplot const
  end
end
.endc
.end
