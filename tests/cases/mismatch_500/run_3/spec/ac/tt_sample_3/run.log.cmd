cd run_3/spec/ac/tt_sample_3 && stdbuf -oL ngspice -b run_3/spec/ac/tt_sample_3/run.sp
