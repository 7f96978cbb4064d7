cd run_3/cells/ccia && netgen -batch lvs netgen.layout.spice netgen.schematic.spice
