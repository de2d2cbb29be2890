* Includes bad_line.spice from this folder: ngspice 45 names this file, line 5, for bad_line.spice's r1.
.include bad_line.spice
