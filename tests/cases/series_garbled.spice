* series_two with the source of XMQ2 left out
.subckt series_garbled A A_N B B_N C C_N Y VDD VSS
XMQ1 Q C M VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMQ2 M B VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMQ3 M B_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMQ4 Q C_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN1 Y Q VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMP1 Y Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ends series_garbled
