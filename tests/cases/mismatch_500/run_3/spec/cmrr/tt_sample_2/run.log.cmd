cd run_3/spec/cmrr/tt_sample_2 && stdbuf -oL ngspice -b run_3/spec/cmrr/tt_sample_2/run.sp
