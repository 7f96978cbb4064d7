cd run_3/spec/cmrr/tt_sample_3 && stdbuf -oL ngspice -b run_3/spec/cmrr/tt_sample_3/run.sp
