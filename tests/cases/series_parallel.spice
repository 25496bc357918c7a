* pass nodes M and N joined by two devices in parallel on A and A_N, which are never high together
.subckt series_parallel A A_N B B_N Y VDD VSS
XMQ1 Q B M VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMQ2 M A N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMQ3 N A_N M VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMQ4 N B_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMQ5 Q B_N A VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN1 Y Q VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMP1 Y Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ends series_parallel
