* npx_and2's Q with a pMOS keeper from VDD, gated by Y_N, which the count cannot place
.subckt series_keeper A A_N B B_N Y_N VDD VSS
XMQ1 Q B A VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMQ2 Q B_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMK1 Q Y_N VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN1 Y_N Q VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMP1 Y_N Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ends series_keeper
