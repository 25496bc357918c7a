* pass nodes Q, M and N joined in a ring whose gates can all be high at once, so the walk from Q comes back to it
.subckt series_ring A A_N B B_N Y VDD VSS
XMQ1 Q B M VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMQ2 M A N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMQ3 N B Q VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMQ4 N A_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMQ5 Q B_N A VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN1 Y Q VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMP1 Y Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ends series_ring
