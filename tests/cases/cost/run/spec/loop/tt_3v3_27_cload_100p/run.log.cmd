cd tests/cases/cost/run/spec/loop/tt_3v3_27_cload_100p && stdbuf -oL ngspice -b run.sp
