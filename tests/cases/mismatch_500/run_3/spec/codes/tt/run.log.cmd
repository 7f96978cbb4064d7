cd run_3/spec/codes/tt && stdbuf -oL ngspice -b run_3/spec/codes/tt/run.sp
