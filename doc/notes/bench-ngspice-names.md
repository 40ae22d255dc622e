# Control-section names in the PGA loop bench

The PGA loop bench sweeps three loads in one run and writes one pair of probe files for each. Its first runs wrote files named tian_outer_.txt and read no probe data, because ngspice takes a dot as part of a variable's name: `$load.txt` is the variable `load.txt`, and `$run_v.v(out)` the variable `run_v.v`. Both now use braces (`{$load}.txt`, `{$run_v}.v(out)`), and meas/loopgain.py fails a run whose load's files are missing.

A measure of an average over a window that holds no time point reads 0 in ngspice 45 without an error, so the PGA gain bench reads each settled level with find at one instant.
