cd tests/cases/cost/run/spec/whole/tt_3v3_27_gain_code_0.0_sample_1 && stdbuf -oL ngspice -b run.sp
