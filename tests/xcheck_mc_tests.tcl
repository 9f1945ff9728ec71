# xcheck_mc_tests.tcl -- sourced by tests/run.tcl (issue 20): not built yet
t "second simulation: mc (issue 20)" { return "not built yet" }
