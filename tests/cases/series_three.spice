* three pass devices in series before the restoring inverter: Y = ~(A & B & C & D)
.subckt series_three A A_N B B_N C C_N D D_N Y VDD VSS
XMQ1 Q D M VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMQ2 M C N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMQ3 N B A VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMQ4 N B_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMQ5 M C_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMQ6 Q D_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN1 Y Q VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMP1 Y Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ends series_three
