* npx_xor2: Y = A ^ B, dual rail
.subckt npx_xor2 A A_N B B_N Y Y_N VDD VSS
* pass network, Q = B_N ? A : A_N
XMQ1 Q B_N A VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMQ2 Q B A_N VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* Q_N = B_N ? A_N : A
XMQ3 Q_N B_N A_N VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMQ4 Q_N B A VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* restoring inverters
XMN1 Y_N Q VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMP1 Y_N Q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN2 Y Q_N VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMP2 Y Q_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends npx_xor2
