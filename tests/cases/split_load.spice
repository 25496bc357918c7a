* A passes only with B high and A_N only with B low, so no held B reaches both rails
.subckt split_load A A_N B B_N Y Y_N VDD VSS
XMQ1 Q B A VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMQ2 Q B_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMQ3 Q_N B_N A_N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMQ4 Q_N B VDD VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN1 Y_N Q VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMP1 Y_N Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN2 Y Q_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMP2 Y Q_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ends split_load
