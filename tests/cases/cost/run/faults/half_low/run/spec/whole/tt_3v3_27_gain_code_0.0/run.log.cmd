cd tests/cases/cost/run/faults/half_low/run/spec/whole/tt_3v3_27_gain_code_0.0 && stdbuf -oL ngspice -b run.sp
