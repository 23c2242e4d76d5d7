* kit_inv: an inverter of kit devices for the leakage check
.subckt kit_inv A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends kit_inv
