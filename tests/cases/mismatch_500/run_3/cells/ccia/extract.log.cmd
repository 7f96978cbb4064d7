cd run_3/cells/ccia && magic -dnull -noconsole extract.tcl
