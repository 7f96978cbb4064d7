cd run_3/spec/ac/tt_sample_2 && stdbuf -oL ngspice -b run_3/spec/ac/tt_sample_2/run.sp
