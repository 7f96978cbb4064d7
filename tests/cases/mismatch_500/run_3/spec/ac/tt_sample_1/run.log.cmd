cd run_3/spec/ac/tt_sample_1 && stdbuf -oL ngspice -b run_3/spec/ac/tt_sample_1/run.sp
