# a spec row with a non-numeric limit: check.tcl must stop with one line
row threshold { brief "x" min sixty max 120 unit mV corners {tt=tt} bench nsrsa_threshold figure thr_mv stage pre reason "" bound {-1320 1320} }
