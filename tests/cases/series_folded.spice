* a second-level pass device written as two instances side by side (same gate, same nets), as a folded device may be
.subckt series_folded A A_N B B_N Y VDD VSS
XMQ1 Q B M VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMQ2 Q B M VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMQ3 M A VDD VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMQ4 M A_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMQ5 Q B_N A VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMN1 Y Q VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMP1 Y Q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends series_folded
