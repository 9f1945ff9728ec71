# spec/notmet.tcl -- the one list of figures not yet met. spec/check.tcl reads it (make test prints
# it every run): a failing figure listed here is shown as NOT MET and does not fail the check; a
# listed figure that passes fails the check (the list cannot go stale); a failing figure that is
# not listed fails it. `make release` refuses while this list holds an entry.
#   notmet ROW CORNER STAGE {measured X limit L reason TEXT issue N}
#   STAGE pre = schematic, post = extracted.
