# spec/notmet.tcl -- the one list of figures not yet met. spec/check.tcl reads it (make test prints
# it every run): a failing figure listed here is shown as NOT MET and does not fail the check; a
# listed figure that passes fails the check (the list cannot go stale); a failing figure that is
# not listed fails it. `make release` refuses while this list holds an entry.
#   notmet ROW CORNER STAGE {measured X limit L reason TEXT issue N}
#   STAGE pre = schematic, post = extracted.

# Empty. Issue 11's extracted column-read threshold rows (tt 124, ss 150-156, ss_cold 176-196 mV before)
# pass at every corner after the re-centring for the slow corners (analysis/hand_report.md, 6)).
