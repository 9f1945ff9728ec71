# xcheck_liberty_tests.tcl -- sourced by tests/run.tcl (issue 20): not built yet
t "second simulation: liberty (issue 20)" { return "not built yet" }
