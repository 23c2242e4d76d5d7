* rut_maj3_1 netlist for placement tests
.subckt rut_maj3_1 A B C Y VDD VSS
XMN1 n1 A VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMN2 n1 B VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMN3 yb C n1 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMN4 yb A n2 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMN5 n2 B VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMN6 Y yb VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMP1 p1 A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMP2 p1 B VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMP3 yb C p1 VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMP4 yb A p2 VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMP5 p2 B VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMP6 Y yb VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
.ends
