* two pass devices before the inverter driving Y and one before Y_N, the longer chain and inverter first
.subckt series_unequal A A_N B B_N C C_N Y Y_N VDD VSS
* Q = C ? (B ? A : VSS) : VSS
XMQ1 Q C M VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMQ2 M B A VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMQ3 M B_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMQ4 Q C_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN1 Y Q VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMP1 Y Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* R = B ? A : VSS
XMQ5 R B A VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMQ6 R B_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN2 Y_N R VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMP2 Y_N R VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ends series_unequal
