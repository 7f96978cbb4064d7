cd run_3/spec/codes/tt_sample_2 && stdbuf -oL ngspice -b run_3/spec/codes/tt_sample_2/run.sp
