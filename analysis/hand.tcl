#!/usr/bin/env tclsh
# hand.tcl -- hand analysis of the NSR-SA and the 6T bitcell (milestone 1).
# Takes gm, gds, Vth, Cgg from ngspice operating points (benches/op_corners.cir) at
# tt, ss and ff, sizes the amplifier from stated equations, predicts the table's
# figures and writes build/hand/hand.txt (figures) and analysis/hand_report.md
# (-out FILE: the report to FILE instead; make test writes it under build/ and holds the committed one to it).
source [file join [file dirname [info script]] .. flow ngspice.tcl]
set report [file join $obra::root analysis hand_report.md]
if {[llength $argv] == 2 && [lindex $argv 0] eq "-out"} {
    set report [lindex $argv 1]
} elseif {[llength $argv]} { obra::die "usage: hand.tcl ?-out FILE?" }

# ---- constants ---------------------------------------------------------------
set kB 1.380649e-23
set cmim_a 1.5e-15      ;# F/um2, cap_cmim area (cap_typ)
set cmim_p 40e-18       ;# F/um,  perimeter
set pel_n 3.9e-3        ;# V.um, sigma(dVT)*sqrt(WL), lv nmos (kit mismatch lib)
set pel_p 2.2e-3        ;# V.um, lv pmos
set capmm 0.01          ;# sigma(dC)/C * sqrt(A/um2)
set cbl 60e-15          ;# 128-cell bitline (benches/nsrsa_threshold.cir)

proc cap {w l} { expr {$::cmim_a*$w*$l + $::cmim_p*2*($w+$l)} }

# ---- sizes under analysis: read from the cells' netlists --------------------
proc devices {file} {
    set f [open $file]; set t [read $f]; close $f
    set d {}
    foreach line [split $t \n] {
        if {[regexp -nocase {^\s*(X\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos|cap_cmim)\s+(.*)$} $line -> n a b c e model ps]} {
            set p [dict create model $model nodes [list $a $b $c $e]]
            foreach kv $ps { lassign [split $kv =] k v; dict set p $k [string map {u ""} $v] }
            dict set d [string toupper $n] $p
        } elseif {[regexp -nocase {^\s*(X\w+)\s+(\S+)\s+(\S+)\s+(cap_cmim)\s+(.*)$} $line -> n a b model ps]} {
            set p [dict create model $model nodes [list $a $b]]
            foreach kv $ps { lassign [split $kv =] k v; dict set p $k [string map {u ""} $v] }
            dict set d [string toupper $n] $p
        }
    }
    return $d
}
set sa [devices [file join $obra::root cells nsrsa nsrsa.spice]]
proc wl {dev} { list [dict get $::sa $dev w] [dict get $::sa $dev l] }

# bitcell sizes: own cell if present (access = nmos with gate WL, pull-down = nmos
# with source VSS and gate not WL, pull-up = pmos), else the hand choice below.
set bc [dict create wpg 0.2 lpg 0.13 wpd 0.4 lpd 0.13 wpu 0.15 lpu 0.2 src "hand choice"]
set bcf [file join $obra::root cells bitcell bitcell.spice]
if {[file exists $bcf]} {
    dict for {n p} [devices $bcf] {
        lassign [dict get $p nodes] dd g s b
        if {[dict get $p model] eq "sg13_lv_pmos"} {
            dict set bc wpu [dict get $p w]; dict set bc lpu [dict get $p l]
        } elseif {[string equal -nocase $g WL]} {
            dict set bc wpg [dict get $p w]; dict set bc lpg [dict get $p l]
        } elseif {[string equal -nocase $s VSS]} {
            dict set bc wpd [dict get $p w]; dict set bc lpd [dict get $p l]
        }
    }
    dict set bc src "cells/bitcell/bitcell.spice"
}

# ---- operating points at three corners ---------------------------------------
set op {}
foreach c {tt ss ff} {
    set params [dict create wpg [dict get $bc wpg]u lpg [dict get $bc lpg]u wpd [dict get $bc wpd]u lpd [dict get $bc lpd]u]
    if {[catch {obra::ngspice [file join $obra::root benches op_corners.cir] $c \
            -netlists [list [file join $obra::root cells nsrsa nsrsa.spice]] -params $params \
            -rundir [file join $obra::root build hand op_$c] -expect {va xm1.gm iread_ua}} r]} {
        puts stderr "error: $r"; exit 1
    }
    dict set op $c $r
}

# ---- equations ------------------------------------------------------------------
set out {}
proc say {args} { global out; lappend out [join $args] ; puts [join $args] }
proc f {v {d 3}} { format %.${d}g $v }

# capacitors: unit cap_cmim instances summed by the nodes they join
proc capsum {a b} {
    set n 0; set c 0.0; set w 0; set l 0
    dict for {name p} $::sa {
        if {[dict get $p model] ne "cap_cmim"} continue
        if {[lsort [dict get $p nodes]] ne [lsort [list $a $b]]} continue
        incr n; set w [dict get $p w]; set l [dict get $p l]
        set c [expr {$c + [cap $w $l]}]
    }
    list $n $c $w $l
}
lassign [capsum BL A] n1 C1 c1w c1l
lassign [capsum X B] n2 C2 c2w c2l
lassign [capsum D A] nk CK ckw ckl
set ckl $ckl
say "== NSR-SA hand analysis (sizes from cells/nsrsa/nsrsa.spice) =="
say "unit cap_cmim ${ckw}x${ckl} um = [f [expr {$CK*1e15}]] fF (area [f [expr {$ckw*$ckl}]] um2, just above MIM.f 1.30 um2)"
say "C1 = $n1 units = [f [expr {$C1*1e15}]] fF; C2 = $n2 units = [f [expr {$C2*1e15}]] fF; CK = $nk unit = [f [expr {$CK*1e15}]] fF"
say ""
say "Offset step: after reset a delayed copy of RSTB lifts node A through CK. Charge"
say "conservation on A (C1 to BL, CK to the step, C_A to X/ground) at the instant the"
say "chain returns to its stored trip point gives the BL discharge that flips QB:"
say "   V_thr = VDD * CK / C1 + V_inj      (independent of C_A and of the inverter gains)"
set vinj [expr {([dict get $op tt xmr1.cgg] - [dict get $op tt xmr1n.cgg])*(1.2 - [dict get $op tt va])/2/$C1}]
say "   V_inj: net channel charge of the reset pair (MR1 [lindex [wl XMR1] 0] um pmos - MR1N [lindex [wl XMR1N] 0] um nmos) released onto A,"
say "   half of Cgg*(VDD - V_M): ([f [expr {[dict get $op tt xmr1.cgg]*1e15}]] - [f [expr {[dict get $op tt xmr1n.cgg]*1e15}]]) fF * [f [expr {1.2-[dict get $op tt va]}]] V / 2 / C1 = [f [expr {$vinj*1e3}]] mV"
say "   target 90 mV: VDD/N + V_inj = 0.09 -> N = C1/CK = 1.2/(0.09 - V_inj) = [f [expr {1.2/(0.09-$vinj)}]]; $n1 units are drawn,"
say "   leaving ~10 mV for the injection this estimate leaves out (gate overlap of MR1/MR2, D1 feed-through"
say "   onto A via the M6/M9 gates); nsrsa_threshold measures the total and the table holds it."
set vthr_tt [expr {1.2*$CK/$C1*1e3 + $vinj*1e3}]
say "   drawn: V_thr = [f $vthr_tt] mV at 1.2 V; [f [expr {1.08*$CK/$C1*1e3 + $vinj*1e3}]] mV at 1.08 V, [f [expr {1.32*$CK/$C1*1e3 + $vinj*1e3}]] mV at 1.32 V"
say ""
set rows {}
foreach c {tt ss ff} {
    set r [dict get $op $c]
    set vdd [dict get [obra::corner $c] vdd]
    set gm1 [dict get $r xm1.gm]; set gm2 [dict get $r xm2.gm]
    set go1 [dict get $r xm1.gds]; set go2 [dict get $r xm2.gds]
    set A [expr {($gm1+$gm2)/($go1+$go2)}]
    set F [expr {$A + $A*$A}]
    set CA [expr {[dict get $r xm1.cgg] + [dict get $r xm2.cgg] + [dict get $r xm7.cgg]/3.0 + $CK + 0.3e-15}]
    set att [expr {$C1/($C1+$CA)}]
    # residual offset sources (sigma, BL-referred, V)
    lassign [wl XM7] w7 l7
    set s7 [expr {$pel_n/sqrt($w7*$l7)}]
    set s_m7 [expr {$s7/$F/$att}]
    set s_cap [expr {$vdd*$CK/$C1*hypot($capmm/sqrt($ckw*$ckl), $capmm/sqrt($n1*$c1w*$c1l))}]
    lassign [wl XMR1] wr lr
    set qinj [expr {0.5*[dict get $r xmr1.cgg]*[expr {$pel_p/sqrt($wr*$lr)}]}]
    set s_inj [expr {hypot($qinj/($C1+$CA), 0.5*[dict get $r xmr2.cgg]*$pel_n/sqrt($wr*$lr)/($C2*$A)*($C1+$CA)/$C1 )}]
    set T [expr {[dict get [obra::corner $c] temp] + 273.15}]
    set s_ktc [expr {sqrt($kB*$T/($C1+$CA))/$att}]
    set sig [expr {sqrt($s_m7**2 + $s_cap**2 + $s_inj**2)}]
    set p [expr {[dict get $r iddsa_ua]*$vdd}]
    # WL-to-QB: bitline slews V_thr with the cell read current, then the chain regenerates
    set ir [expr {[dict get $r iread_ua]*1e-6}]
    set vthr [expr {$vdd*$CK/$C1 + $vinj}]
    set tbl [expr {$cbl*$vthr/$ir}]
    set tau [expr {($C2 + [dict get $r xm3.cgg] + [dict get $r xm4.cgg])/($gm1+$gm2)}]
    set tsa [expr {3*$tau + 3*1e-15*$vdd/2/[dict get $r xm7.ids]*0 + 150e-12}]
    dict set rows $c [dict create A $A F $F att $att s_m7 $s_m7 s_cap $s_cap s_inj $s_inj s_ktc $s_ktc sig $sig p $p tbl $tbl tsa $tsa \
        va [dict get $r va] vthr $vthr ir $ir]
    say "-- corner $c (VDD $vdd V, [dict get [obra::corner $c] temp] C) --"
    say "   inverter 1 trip point V_M = [f [dict get $r va]] V; gm1+gm2 = [f [expr {($gm1+$gm2)*1e6}]] uS, gds1+gds2 = [f [expr {($go1+$go2)*1e6}]] uS"
    say "   gm*ro = (gm1+gm2)/(gds1+gds2) = [f $A]; offset factor gm*ro + (gm*ro)^2 = [f $F]"
    say "   C_A = Cgg(M1)+Cgg(M2)+Cgg(M7)/3+CK+0.3 fF wiring = [f [expr {$CA*1e15}]] fF; C1 coupling C1/(C1+C_A) = [f $att]"
    say "   sigma: M7 [f [expr {$s_m7*1e3}]] mV, CK/C1 ratio [f [expr {$s_cap*1e3}]] mV, switch injection [f [expr {$s_inj*1e3}]] mV -> [f [expr {$sig*1e3}]] mV"
    say "   noise: kT/C frozen on A at release, BL-referred = [f [expr {$s_ktc*1e6}]] uV rms"
    say "   reset power = I_DD(reset) * VDD = [f $p] uW (two self-biased inverters)"
    set taur [expr {($C1+$CA)/($gm1+$gm2)}]
    dict set rows $c taur $taur
    say "   reset settling after a write: A (C1+C_A) is pulled back to V_M by inverter 1 through the reset pair:"
    say "      tau_rst >= (C1+C_A)/(gm1+gm2) = [f [expr {$taur*1e12}]] ps (switch resistance adds to it; nsrsa_wthreshold measures it)"
    say "   read current [f [expr {$ir*1e6}]] uA: BL slews V_thr = [f [expr {$vthr*1e3}]] mV in C_BL*V_thr/I = [f [expr {$tbl*1e12}]] ps; SA ~ 3*tau + 150 ps = [f [expr {$tsa*1e12}]] ps"
}
set Att [dict get $rows tt A]
set Ftt [dict get $rows tt F]
set vth7 [dict get $op tt xm7.vth]
say "== route: how the 60..120 mV threshold is reached =="
say "Plain topology (no step): regeneration starts when VGS(M7) = V_X - V_Y reaches Vth7. From the reset"
say "point (V_X = V_Y) that needs an input of  dV_in = Vth7 / (A + A^2) / att  = [f [expr {$vth7/$Ftt/[dict get $rows tt att]*1e3}]] mV at tt"
say "(Vth7 = [f $vth7] V, A = gm*ro = [f $Att]): far below 60 mV; the residual threshold is then set by reset-switch"
say "injection (a few mV), as the probe in the milestone issue found. Routes considered:"
say " a) lower-gain inverters: 90 mV needs A + A^2 = Vth7/(0.09 V * att) = [f [expr {$vth7/0.09/[dict get $rows tt att]}]] -> A = [f [expr {(-1+sqrt(1+4*$vth7/0.09/[dict get $rows tt att]))/2}]];"
say "    an inverter of gain ~2 no longer amplifies, regeneration and offset storage lose their point. Rejected."
say " b) skewing the reset X/Y voltages (ratios or the paper's trim currents): a skew dV_XY moves the"
say "    threshold by dV_XY/(A + A^2); 90 mV needs dV_XY = [f [expr {0.09*$Ftt*[dict get $rows tt att]}]] V > VDD. Rejected (kept as a trim for the next release)."
say " c) revising the row to a few mV: the noise and injection margin would be ~5 sigma; the specification's figure is reachable. Rejected."
say " d) offset-compensated charge step (chosen): V_thr = VDD*CK/C1, set by a capacitor ratio, tracking VDD,"
say "    independent of gain; the inverters keep their high gain and stored offsets."
say ""
lassign [wl XM1] w1 l1; lassign [wl XM2] w2 l2
say "== sizing choices =="
say "M1/M2 = [wl XM1] / [wl XM2] (W L um): Wp/Wn = [f [expr {$w2/$w1}]] puts V_M near VDD/2 - 0.07 V (measured [f [dict get $op tt va]] V at tt):"
say "   V_M = (VDD - |Vtp| + r*Vtn)/(1 + r), r = sqrt(beta_n/beta_p); low V_M keeps M7 (gate X = V_M) below its Vth at reset."
say "   L = $l1 um sets the reset current: P = I_DD*VDD of both inverters must stay < 40 uW at ff/1.32 V (predicted [f [dict get $rows ff p]] uW)."
say "   W: inverter 1 is twice inverter 2. A write swings BL by VDD and C1 kicks A by ~1 V during reset; A must be back"
say "   at V_M before release, or the stored offset is wrong and the next read needs a larger discharge. At ss"
say "   tau_rst = [f [expr {[dict get $rows ss taur]*1e12}]] ps; with inverter 1 at half this width (tau twice as long) the post-layout read after a"
say "   write needed ~290 mV at ss with 1.3 ns of reset after the precharge. Doubling inverter 1 costs ~8 uW at ff."
lassign [wl XMR1] wr1 lr1; lassign [wl XMR1N] wr1n lr1n
say "Reset switches: MR1 pmos [wl XMR1] (A-X, gate RSTB) with a [wl XMR1N] nmos partner; MR2 nmos [wl XMR2] (B-Y, gate RST)"
say "   with a [wl XMR2P] pmos partner. Alone, a minimum pmos passing V_M = [f [dict get $op ss va]] V at ss has |VGS| = V_M under"
say "   a body bias of VDD - V_M and is deep in subthreshold: a write (BL full swing) left A unsettled after 3 ns of reset."
say "   The partner restores conduction; the [lindex [wl XMR1] 0] um device carries ~[f [expr {[lindex [wl XMR1] 0]/[lindex [wl XMR1N] 0]}] 2]x the channel charge, so the net injection"
say "   keeps the paper's polarity (A up, B down)."
say "M3/M4 = [wl XM3] / [wl XM4], the same ratio as M1/M2 so X and Y reset to the same V_M: VGS(M7) = V_X - V_Y = 0 after reset (paper)."
say "C2 = [f [expr {$C2*1e15}]] fF >> C_B (~[f [expr {([dict get $op tt xm3.cgg]+[dict get $op tt xm4.cgg])*1e15}]] fF) so X couples to B with >85 %."
say "M7 = [wl XM7]: off at VGS = 0 (Vth [f [dict get $op tt xm7.vth]] V); when X-Y exceeds Vth it sinks far more than inverter 1 sources, latching A low."
say "M5 = [wl XM5] (pmos) with M8 = [wl XM8]: output trip below V_M so QB stays low until Y regenerates; M6/M9"
say "   (gate D1) hold QB low through reset. M5 was 0.3/0.6 um: QB then took ~0.65 ns to rise at ss after Y fell."
say ""
say "== 6T bitcell (sizes: [dict get $bc src]) =="
set cr [expr {([dict get $bc wpd]/[dict get $bc lpd])/([dict get $bc wpg]/[dict get $bc lpg])}]
set pr [expr {([dict get $bc wpu]/[dict get $bc lpu])/([dict get $bc wpg]/[dict get $bc lpg])}]
say "PG [dict get $bc wpg]/[dict get $bc lpg], PD [dict get $bc wpd]/[dict get $bc lpd], PU [dict get $bc wpu]/[dict get $bc lpu] um: cell ratio (W/L) = [f $cr], pull-up ratio (W/L) = [f $pr]"
set vtn [dict get $op tt xm7.vth]
set vtp [expr {abs([dict get $op tt xm2.vth])}]
set g $cr
set snm [expr {(sqrt($g)-1)/(sqrt($g)+1)*$vtn + ($g+1-sqrt(2*$g**3+$g+1))/($g*(sqrt($g)+1))*(1.2-$vtn)}]
say "Lecture formula (poly-load cell, all devices saturated): SNM = (sqrt(g)-1)/(sqrt(g)+1) Vth + (g+1-sqrt(2g^3+g+1))/(g(sqrt(g)+1)) (VDD-Vth)"
say "   with g = [f $cr], Vth = [f $vtn] V it gives [f [expr {$snm*1e3}]] mV: the form assumes a resistive load, not the"
say "   PMOS pull-up of a CMOS 6T cell, so it is not used. Instead (read-disturb estimate):"
set vread [dict get $op tt vq_read]
set rr [expr {sqrt(3.0*([dict get $bc wpd]/[dict get $bc lpd])/([dict get $bc wpu]/[dict get $bc lpu]))}]
set vm [expr {(1.2 - $vtp + $rr*$vtn)/(1+$rr)}]
set snm2 [expr {($vm - $vread)/2}]
say "   V_read (Q during read, PG+PD stack op at tt) = [f $vread] V; cell inverter trip V_M = (VDD-|Vtp|+r Vtn)/(1+r),"
say "   r = sqrt(3 (W/L)pd/(W/L)pu) = [f $rr] -> V_M = [f $vm] V; read SNM ~ (V_M - V_read)/2 = [f [expr {$snm2*1e3}]] mV (>= 150 mV)."
say "   The butterfly bench (benches/bitcell_butterfly.cir) gives the figure that is held against the table."
say ""
# ---- re-centring for the column read (benches/column_threshold.cir) ------------------------
# Figures measured with ngspice (column_threshold, extracted bitline load, p_rst 6 ns) are quoted
# as constants: they confirm each equation; the lines marked "predicted" are computed here.
say "== re-centring the flip threshold for the column read (column_threshold) =="
set vdd 1.2
set cu [cap 1.16 1.16]
say "Threshold as the column reads (BL floating behind the precharge, flip only within p_acc = 2 ns):"
say "   V_thr = VDD*(CK + C_AD)/(C1 + C_ABL) + V_inj + dV_pc + V_dyn"
say "   C_AD, C_ABL: layout coupling A-D and A-BL (0 in the schematic); dV_pc: precharge turn-off kick of BL after"
say "   the trip point is stored; V_dyn = (C1+C_A)/C1 * C_X*dX/(gm1+gm2)/t_win: the overdrive inverter 1 needs to slew"
say "   X back by dX (~0.4 V, X saturates after the step) through C_X inside the window t_win ~ 1.8 ns."
set old [expr {$vdd*$cu/(15*$cu)*1e3}]; set new [expr {$vdd*$CK/$C1*1e3}]
say "1) C1 15 -> $n1 units (the two bottom-row dummies become C1; two top-row dummies stay; the C1 centroid moves"
say "   from y 11.42 to 10.24 um, onto CK at 10.12 um): step term VDD*CK/C1 [f $old] -> [f $new] mV, predicted [f [expr {$new-$old}]] mV."
set cgr [expr {[dict get $op tt xmr1.cgg]}]
set dinj [expr {-$cgr*(1-0.3/0.5)/(0.3/0.5)*(1.2-[dict get $op tt va])/2/$C1*1e3}]
say "2) MR1 0.5 -> 0.3 um (MR1N [lindex [wl XMR1N] 0] um kept, so the pmos still dominates the injection: polarity fault"
say "   swap_reset_polarity still caught): dV_inj = -dCgg(MR1)*(VDD-V_M)/2/C1, predicted [f $dinj] mV."
set dov [expr {-0.2*0.35e-15*1.2/$C1*1e3}]
say "   plus the gate overlap RSTB->A released with RSTB's full swing: dV_ov = -dW*C_ov*VDD/C1 (C_ov ~ 0.35 fF/um), predicted [f $dov] mV;"
say "   total predicted [f [expr {$dinj+$dov}]] mV. ngspice (schematic tt): MR1 alone 108.2 -> 103.1 mV (-5.1 mV); 1)+2)+3) together 108.2 -> 92.8 mV."
say "3) delay chain MD3/MD4 L 0.7 -> [lindex [wl XMD3] 1] um: the step edge on D (C_D ~ 2.7 fF extracted: CK bottom plate,"
say "   D route under the BL plate) is driven by R_on ~ L/W, so the D delay falls by ~L ratio for the second stage:"
say "   predicted step_margin (precharge-off minus D at VDD/2) at extracted ss 34 ps -> ~400 ps;"
say "   ngspice: extracted ss 421 ps, ss_cold 615 ps, tt 712 ps (schematic ss 734 ps)."
set cad 0.575e-15; set cabl 4.39e-15
set post [expr {$vdd*($CK+$cad)/($C1+$cabl)*1e3}]
say "4) extraction: C_AD = 0.575 fF (TopMetal1 plate A over the Metal5 island of CK beyond the MiM, set by the"
say "   0.60 um Metal5 enclosure of MIM: not removable with a one-unit CK), C_ABL = 4.39 fF: step term extracted"
say "   [f $post] mV vs schematic [f $new] mV (predicted +[f [expr {$post-$new}]] mV)."
foreach c {tt ss} {
    set r [dict get $op $c]
    set gm [expr {[dict get $r xm1.gm]+[dict get $r xm2.gm]}]
    foreach {lab cx} {schematic 3.5e-15 extracted 6.5e-15} {
        set vd [expr {($C1+30e-15*0+$CK)/$C1*$cx*0.4/$gm/1.8e-9*1e3}]
        say "   V_dyn $c $lab (C_X ~ [f [expr {$cx*1e15}]] fF, gm1+gm2 [f [expr {$gm*1e6}]] uS): predicted [f $vd] mV"
    }
}
say "   ngspice check of V_dyn (read after a read, window 2 ns -> 8 ns): schematic tt 108 -> 101 mV, ss_cold 120 -> 89 mV;"
say "   extracted tt 146 -> 114 mV, ss_cold 184 -> 112 mV. At ss_cold (1.08 V, -40 C) inverter 1 sits in weak inversion"
say "   at V_M: gm is ~5x below tt, so V_dyn dominates; gm could only rise with inverter current, which ff_hot"
say "   reset power (36.6 uW of 40) does not allow (inverter 1 x1.5: ss_cold 193 -> 165 mV but 46.5 uW)."
say "Measured after 1)-3) (column_threshold thr_w, mV): schematic tt 92.8 ss 94.6 ff 99.3 ss_cold 107.0 ff_hot 101.3 fs 92.3 sf 93.5;"
say "   extracted tt 126.7 ss 157.6 ff 116.9 ss_cold 193.7 ff_hot 121.2 fs 125.6 sf 127.4 (p_rst 6 ns, CBL 97 fF)."
say "   With the tile's real load (CBL 147 fF: the extracted bitcell plus the tile per cell) extracted tt 124.1 ss 155.6 ff 113.4."
set cadn 0.271e-15; set cad1 0.341e-15
set dpar [expr {$vdd*(($cadn-$cad1) - $cad)/($C1+$cabl)*1e3}]
say "5) layout (nsrsa_layout.tcl): node A's extracted couplings cut. A step driver's coupling onto A adds to CK,"
say "   a coupling from D1 (which falls as D rises) subtracts: dV_thr = VDD*(C_AD - C_AD1 - C_AD,old)/(C1 + C_ABL)."
say "   D landing moved off the A plate and a metal4 VSS shield between the D and A tracks: C_AD 0.575 -> [f [expr {$cadn*1e15}]] fF;"
say "   a 1.0 um metal4 stub of D1 beside the A route: C_AD1 = [f [expr {$cad1*1e15}]] fF (cancels the rest of C_AD, set by the"
say "   MIM.c enclosure): predicted [f $dpar] mV. The kick-back couplings X/B/Y-A 1.69 -> 1.49 fF (Y jumper on metal3, A"
say "   metal4 rerouted): ngspice had given -12 mV (tt) for removing all 1.69 fF, so ~ -1.5 mV predicted."
say "   ngspice (extracted, column_threshold thr_w): tt 124.1 -> 103.1, ss 155.6 -> 130.3, ff 113.4 -> 91.2 mV."
say ""
# ---- round 2: the slow corners -----------------------------------------------------------
# ss_cold operating point (ss, 1.08 V, -40 C) for the reset settling time
if {[catch {obra::ngspice [file join $obra::root benches op_corners.cir] ss_cold \
        -netlists [list [file join $obra::root cells nsrsa nsrsa.spice]] \
        -params [dict create wpg [dict get $bc wpg]u lpg [dict get $bc lpg]u wpd [dict get $bc wpd]u lpd [dict get $bc lpd]u] \
        -rundir [file join $obra::root build hand op_ss_cold] -expect {va xm1.gm}} rc]} { puts stderr "error: $rc"; exit 1 }
set gmc [expr {[dict get $rc xm1.gm] + [dict get $rc xm2.gm]}]
set CAc [expr {[dict get $rc xm1.cgg] + [dict get $rc xm2.cgg] + [dict get $rc xm7.cgg]/3.0 + $CK + 0.3e-15}]
set tauc [expr {($C1+$CAc)/$gmc}]
set kick [expr {1.08*$C1/($C1+$CAc)}]
set trst [expr {2.2e-9 + $tauc*log($kick/2e-3)}]
say "6) the slow corners. Measured after 5) (extracted, p_rst 6 ns, mV): tt 103.1 ss 130.3 ss_cold 168.3 ff 91.2 ff_hot 96.0;"
say "   with an 8 ns window instead of 2 ns (the static part) tt 75.3 ss 78.7 ss_cold 78.9 ff 80.9: the corner spread is V_dyn"
say "   (tt 28, ss 45, ss_cold 69, ff 10 mV). Cause, from the waveforms at ss_cold: the step lands t_s before WL and"
say "   inverter 1 amplifies it in that time: X falls 0.522 -> 0.344 V and Y rises 0.516 -> 0.734 V by WL, and the read"
say "   has to slew both back: V_dyn ~ (C1+C_A)/C1 * C_X*(dX(t_s) + dX_trip)/((gm1+gm2)*t_win), dX(t_s) ~ gm1*dV_A*t_s/C_X."
say " a) reset settling after a write at ss_cold: A is kicked by VDD*C1/(C1+C_A) = [f $kick] V and settles with"
say "    tau_rst = (C1+C_A)/(gm1+gm2) = [f [expr {$tauc*1e12}]] ps (gm1+gm2 = [f [expr {$gmc*1e6}]] uS at ss_cold, weak inversion);"
say "    to 2 mV: t_RST >= t_pc + tau*ln(kick/2 mV) = 2.2 ns + [f [expr {($trst-2.2e-9)*1e9}]] ns = [f [expr {$trst*1e9}]] ns (the switch adds to it):"
say "    p_rst 6 -> 10 ns, one protocol for every corner. ngspice (extracted, ss_cold): read after a write 168.3 -> 147.5 mV,"
say "    A-X error at release 105 -> 20 mV; at ss nothing changes (123.6 mV at 10 and 20 ns)."
lassign [wl XMD1] wd1 ld1
say " b) the step lands later, so X and Y have less time to run away: the first delay stage (MD1/MD2, L 0.7 -> $ld1 um)"
say "    drives D1 through R_on ~ L/W, its delay grows by [f [expr {$ld1/0.7}]]x: predicted step margin at extracted ss"
say "    420 ps - (0.43 x ~0.8 ns first-stage delay) ~ 80..120 ps (row step_margin >= 0); ngspice: 110 ps at ss, 420 ps at ss_cold."
lassign [wl XM5] w5 l5; lassign [wl XM8] w8 l8
say " c) output stage, tried and left: M5/M6 0.5 um with M8 0.15 um raises its trip on Y from ~0.54 to ~0.60 V (tt) and"
say "    takes 12 mV off ss_cold, but the trip then sits above Y's reset level (0.536 V tt, 0.498 V ss): with the step"
say "    disabled QB rises at release (nsrsa_polarity -1 / -99.9 mV at tt / ss) and every read shows a 0.1 V QB bump"
say "    before WL. Kept M5/M6 [lindex [wl XM5] 0] um and M8 0.6 -> $w8 um: the trip moves below the reset level (polarity row"
say "    +0.5 .. +3.4 mV at every corner, extracted) at +2 mV of threshold at ss_cold."
set cb 2.6e-15
set c2o [expr {2*[cap 1.16 1.16]}]
say " d) C2 [f [expr {$c2o*1e15}]] -> [f [expr {$C2*1e15}]] fF (one [f $c2w] x [f $c2l] um MiM where two units were): X couples to B by"
say "    C2/(C2 + C_B), C_B ~ 2.6 fF extracted (gate, Miller B-Y, wiring): [f [expr {$c2o/($c2o+$cb)}]] -> [f [expr {$C2/($C2+$cb)}]], so B reaches"
say "    inverter 2's trip sooner. ngspice (extracted, ss_cold): two 1.64 x 1.16 um units -> one 1.64 x 2.92 um MiM -5.5 mV; C2 one 2.2 fF unit smaller +34 mV."
set cad1n 0.906e-15
set dstub [expr {-$vdd*($cad1n-$cad1)/($C1+$cabl)*1e3}]
say " e) D1 stub 1.0 -> 3.2 um: C_AD1 [f [expr {$cad1*1e15}]] -> [f [expr {$cad1n*1e15}]] fF, a negative step: dV_thr = -VDD*dC_AD1/(C1 + C_ABL)"
say "    = [f $dstub] mV (static, every corner); it also pushes X up before D rises, so at the slow corners X runs away"
say "    less. ngspice (extracted, C_AD1 0.65 -> 0.80 fF): ss_cold -7.7, ss -7.3, tt ~-6, ff -5.4 mV: it shifts the corners and"
say "    narrows their spread; its length centres the spread in 60..120 mV."
set cgr1 [dict get $op ff xmr1.cgg]; set cgr1c [dict get $rc xmr1.cgg]
say " f) MR1 0.3 -> [lindex [wl XMR1] 0] um: more of its channel charge released onto A when RSTB rises, dV_inj = dCgg(MR1)*(VDD - V_M)/2/C1,"
say "    larger where the pmos is strongly inverted: predicted ff [f [expr {$cgr1/2.0*(1.32-[dict get $op ff va])/2/$C1*1e3}]] mV, ss_cold"
say "    [f [expr {$cgr1c/2.0*(1.08-[dict get $rc va])/2/$C1*1e3}]] mV (Cgg at the operating point, half of the doubled width): it raises the fast"
say "    corners more than the slow ones and so narrows the spread; the longer D1 stub (e) brings the centre back. It also"
say "    raises the injection-only threshold (row polarity) from +0.5..+3.4 to +4.8..+9.3 mV (extracted)."
say "    plus the gate overlap released with RSTB's full swing, dW*C_ov*VDD/C1 = [f [expr {0.3*0.35e-15*1.2/$C1*1e3}]] mV at every corner (C_ov ~ 0.35 fF/um)."
say "    ngspice (extracted): MR1 0.3 -> 0.5 um ss_cold +2.8, ff +4.1 mV."
say "   Measured after 6) (column_threshold, CBL 147 fF, extracted, thr_r, mV): tt 86.7 ss 90.2 ss_cold 104.9 ff 75.4"
say "   ff_hot 80.1 fs 86.5 sf 86.7 tt_lv 87.6 tt_hv 86.9: inside 75..105 (15 mV margin) at every corner; make test"
say "   prints the figures of this netlist. The schematic has neither the D1 stub nor the layout couplings: tt 93.9"
say "   ff 99.6 ff_hot 101.4 ss_cold 108.6 mV, inside 60..120, 11.4 mV short of the 15 mV margin at ss_cold."
say ""

say "== predicted figures against the specification's table =="
say [format "%-24s %-18s %-10s %-10s %-10s" row limit tt ss ff]
proc rowline {name lim key scale} {
    global rows
    say [format "%-24s %-18s %-10s %-10s %-10s" $name $lim \
        [f [expr {[dict get $rows tt $key]*$scale}]] [f [expr {[dict get $rows ss $key]*$scale}]] [f [expr {[dict get $rows ff $key]*$scale}]]]
}
rowline "threshold (mV)" "60..120" vthr 1e3
rowline "sigma threshold (mV)" "<= 15" sig 1e3
rowline "offset factor" "-" F 1
rowline "noise kT/C (uV rms)" "-" s_ktc 1e6
rowline "reset power (uW)" "<= 40" p 1
rowline "WL-to-QB (ps)" "<= 2000 at ss" tbl 1e12
set ncap [llength [lsearch -all -regexp [dict keys $sa] {^XC}]]
set rowsc [expr {int(ceil($ncap/3.0))}]
set area [expr {2*2.76 * ($rowsc*($ckl+0.6) + 0.6) + 2*2.76*8.0}]
say "SA area estimate: $ncap unit caps (C1, C2, CK, dummies) in a 3 x $rowsc common-centroid array at"
say "   [f [expr {$ckw+0.6}]] um pitch (MIM.b 0.60 um) across two bitcell columns (2 x 2.76 um), plus ~8 um of"
say "   height for 23 devices and the guard ring: ~ [f $area] um2 (limit 150)."
say "(the WL-to-QB line counts only the bitline slew; add the SA delay: ss [f [expr {([dict get $rows ss tbl]+[dict get $rows ss tsa])*1e12}]] ps)"
say ""
say "Conclusion: every row of the specification's table is met by prediction with margin; no limit is revised."

# ---- the amplifier, version 2 (issue 49): the time budget node by node, and the candidates ----------------------
# read from the results make builds (the node bench on today's extracted amplifier and on cells/nsrsa2 with its
# wiring estimated: make hand's prerequisites) and from analysis/nsrsa2_candidates.md (analysis/nsrsa2_candidates.tcl)
say ""
say "== The amplifier, version 2 (issue 49): where the read's time goes, node by node =="
say "One column read of a 0 (benches/nsrsa_nodes.cir: BL floating behind the real precharge on the extracted load, the"
say "cell's own current, QB loaded by the next stage and e_cq as the column uses it). Times in ps after WL 50 %:"
say "A back through its reset level, X leaving its WL level by VDD/10, X / B / Y / QB through VDD/2, BL 100 mV down;"
say "X and Y at WL in V. v1 = today's extracted nsrsa (build/results_post), v2 = cells/nsrsa2 among the extracted"
say "cells with today's extracted wiring (build/results_v2); each result file names its input hashes."
set nodes {t_a_ps t_x10_ps t_x_ps t_b_ps t_y_ps t_qb_ps t_bl_ps v_x_wl v_y_wl}
say [format "%-12s %7s %7s %7s %7s %7s %7s %7s %7s %7s" "" A X+10% X B Y QB BL X@WL Y@WL]
set nd {}
foreach c {ss ss_cold} {
    foreach {tag sub} {v1 results_post v2 results_v2} {
        set fn [file join $obra::root build $sub nsrsa_nodes_$c.txt]
        if {![file exists $fn]} { obra::die "no [obra::relpath $fn] (make hand builds it)" }
        set r [obra::read_results $fn]
        foreach k $nodes { if {![dict exists $r $k]} { obra::die "[obra::relpath $fn] has no $k" } }
        dict set nd $tag $c $r
        say [format "%-12s %7.0f %7.0f %7.0f %7.0f %7.0f %7.0f %7.0f %7.3f %7.3f" "$tag $c" \
            {*}[lmap k $nodes {dict get $r $k}]]
    }
}
foreach c {ss ss_cold} {
    set a [dict get $nd v1 $c]; set b [dict get $nd v2 $c]
    set d [lmap k {t_x_ps t_b_ps t_y_ps t_qb_ps} {expr {[dict get $b $k] - [dict get $a $k]}}]
    set yq1 [expr {[dict get $a t_qb_ps] - [dict get $a t_y_ps]}]; set yq2 [expr {[dict get $b t_qb_ps] - [dict get $b t_y_ps]}]
    set by1 [expr {[dict get $a t_y_ps] - [dict get $a t_b_ps]}]; set by2 [expr {[dict get $b t_y_ps] - [dict get $b t_b_ps]}]
    say "$c, v2 - v1: X [format %+.0f [lindex $d 0]], B [format %+.0f [lindex $d 1]], Y [format %+.0f [lindex $d 2]], QB [format %+.0f [lindex $d 3]] ps."
    say "   Y -> QB (the output stage into its real load): [format %.0f $yq1] -> [format %.0f $yq2] ps; B -> Y (inverter 2 with M7): [format %.0f $by1] -> [format %.0f $by2] ps;"
    say "   Y at WL [format %.3f [dict get $a v_y_wl]] -> [format %.3f [dict get $b v_y_wl]] V, X at WL [format %.3f [dict get $a v_x_wl]] -> [format %.3f [dict get $b v_x_wl]] V."
}
say "Reading: X is the slowest node in both (it slews from its WL level in weak inversion: the A and X columns"
say "   above); v1 then spends the most in its output stage, a NOR of 0.3 um devices driving the next stage and 5 fF."
say "   v2 sizes that stage for its load (M5/M6 1.5 um, M8 3.0 um): the Y -> QB lines above are what it buys. C1 of 20"
say "   units makes the step, and so the threshold, smaller at every corner; L 0.3 / 0.35 um on the inverters cuts the"
say "   reset current; MD1/MD2 at L 0.92 um put the step back before the precharge turns off at ss."
say ""
say "== The amplifier, version 2: every candidate tried =="
set cf [file join $obra::root analysis nsrsa2_candidates.md]
if {![file exists $cf]} { obra::die "no analysis/nsrsa2_candidates.md (tclsh analysis/nsrsa2_candidates.tcl)" }
set tl [lsearch -all -inline -regexp [split [obra::read_file $cf] \n] {^\| }]
if {[llength $tl] < 3} { obra::die "analysis/nsrsa2_candidates.md has no candidate table" }
say "Without a bias (analysis/nsrsa2_candidates.md, written by analysis/nsrsa2_candidates.tcl: each a copy of"
say "cells/nsrsa/nsrsa.spice with the change stated, today's extracted wiring, the other cells extracted; its"
say "result files and their input hashes are listed there):"
foreach l $tl { say $l }
say "With a bias (tail devices on the inverters fed from ideal current sources, to learn whether a bias is worth a"
say "generator of kit devices; built on p2 with inverters x4 wide, M1 1.2, M2 2.4, M3 0.6, M4 1.2 um). Run on"
say "2026-12-18 with the same benches and estimate; the candidate netlists were not kept (the run folder was lost"
say "with its machine), so these lines are a record, not a reproducible run. thresholds mV; t_wl_qb ps; power uW:"
say "   b1  footer 12 uA on inv 1, header 6 uA on inv 2, NMOS switch on M7 (gate RSTB): 82-89 mV at six corners,"
say "       ff_hot about 0 mV (X, A reset at 0.85 V, B, Y at 0.40 V: M7 conducts, QB rises at release); bounce ss"
say "       1306-1314 ps; power ff_hot 24-26.5, ss_cold 19.4"
say "   b2  b1 without the M7 switch: as b1 (ff_hot threshold about 18 mV); node bench ss_cold QB 1046 ps"
say "   b3  b1 with 8 / 4 uA: ff_hot fails the same way"
say "   b4  footers on both inverters, 12 / 6 uA: ss, ss_cold 81-91 mV; ff 105-125 mV; ff_hot no flip"
say "   b5  footers, 12 / 10 uA: tt 95, ss 81, ff 105.8, ss_cold 84, ff_hot 290.8 mV; bounce ss 1376 ps; power 29.1/23.8"
say "   b6  footers, 10 / 8 uA, inverter 2 x6: ff_hot fails (no flip)"
say "Choice: no bias. Every tailed variant failed at ff_hot (the reset levels of X and Y part, M7 conducts or the"
say "   output trips at release), so no generator was drawn; cells/nsrsa2 is candidate n2 of the table above."

# ---- write outputs ------------------------------------------------------------
obra::write_atomic [file join $obra::root build hand hand.txt] [join $out \n]\n
set md "# Hand analysis of the NSR-SA (milestone 1)\n\nGenerated by `make hand` (analysis/hand.tcl) from ngspice operating points at tt, ss/1.08 V/125 C and ff/1.32 V/-40 C.\nThe text below is exactly what the script prints.\n\n```\n[join $out \n]\n```\n"
obra::write_atomic $report $md
