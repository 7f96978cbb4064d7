cd run_3/spec/ac/tt && stdbuf -oL ngspice -b run_3/spec/ac/tt/run.sp
