* A stand-in cell whose fifth line names a model of a made-up kit: m5's nokit_nmos.
.subckt bad_model A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
m5 Y A VSS VSS nokit_nmos w=1u l=1u
.ends bad_model
