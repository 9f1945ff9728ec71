# spec/notmet.tcl -- the one list of figures not yet met. spec/check.tcl reads it (make test prints
# it every run): a failing figure listed here is shown as NOT MET and does not fail the check; a
# listed figure that passes fails the check (the list cannot go stale); a failing figure that is
# not listed fails it. `make release` refuses while this list holds an entry.
#   notmet ROW CORNER STAGE {measured X limit L reason TEXT issue N}
#   STAGE pre = schematic, post = extracted.

# Issue 11: the column-read threshold after extraction. The schematic reads 85-106 mV at every corner;
# the extracted cell needs more: node A's extracted couplings (D-A 0.575 fF acts as extra offset step,
# +19..21 mV; X/B/Y-A 1.7 fF of kick-back, +12..15 mV) and, at ss/ss_cold, regeneration that is slow
# inside the 2 ns access window (+12 mV at ss, ~+80 mV at ss_cold: inverter current at 1.08 V, -40 C,
# bounded by the 40 uW reset power at ff_hot). Measured on the extracted netlists, seed 1, make test.
set why "extracted A-node couplings (D-A, X/B/Y-A) +30..35 mV over the schematic; slow regeneration in the 2 ns window at ss"
notmet supply_lo       tt_lv   post [list measured 132.0 limit 60..120 reason $why issue 11]
notmet supply_hi       tt_hv   post [list measured 123.1 limit 60..120 reason $why issue 11]
notmet threshold       tt      post [list measured 123.9 limit 60..120 reason $why issue 11]
notmet threshold       ss      post [list measured 149.8 limit 60..120 reason $why issue 11]
notmet threshold_write tt      post [list measured 124.1 limit 60..120 reason $why issue 11]
notmet threshold_write ss      post [list measured 155.6 limit 60..120 reason $why issue 11]
notmet threshold       fs      post [list measured 123.0 limit 60..120 reason $why issue 11]
notmet threshold       sf      post [list measured 124.5 limit 60..120 reason $why issue 11]
notmet threshold_write fs      post [list measured 123.2 limit 60..120 reason $why issue 11]
notmet threshold_write sf      post [list measured 124.5 limit 60..120 reason $why issue 11]
set why "as above, and at ss_cold (1.08 V, -40 C) the self-biased inverters are in weak inversion: +80 mV of overdrive to flip within 2 ns"
notmet threshold       ss_cold post [list measured 176.1 limit 60..120 reason $why issue 11]
notmet threshold_write ss_cold post [list measured 196.2 limit 60..120 reason $why issue 11]
