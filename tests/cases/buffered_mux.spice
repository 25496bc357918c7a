* Y = B ? C : A with A reaching the mux through a restored copy, as the adders' carry muxes take it
.subckt buffered_mux A A_N B B_N C C_N Y Y_N VDD VSS
XMN1 AB_N A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMP1 AB_N A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN2 AB A_N VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMP2 AB A_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMQ1 Q B C VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMQ2 Q B_N AB VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMQ3 Q_N B C_N VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMQ4 Q_N B_N AB_N VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMN3 Y_N Q VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMP3 Y_N Q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN4 Y Q_N VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMP4 Y Q_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends buffered_mux
