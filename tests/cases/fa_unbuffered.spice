* npx_fa_ll as first written, with A straight on the carry mux: a deliberate case for the forced-start study
.subckt npx_fa_ll A A_N B B_N CI CI_N S S_N CO CO_N VDD VSS
* P = A ^ B: QP = B_N ? A : A_N
XMQ1 QP B_N A VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMQ2 QP B A_N VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMQ3 QP_N B_N A_N VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMQ4 QP_N B A VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMN1 P_N QP VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMP1 P_N QP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN2 P QP_N VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMP2 P QP_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* S = CI ^ P: QS = P_N ? CI : CI_N
XMQ5 QS P_N CI VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMQ6 QS P CI_N VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMQ7 QS_N P_N CI_N VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMQ8 QS_N P CI VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMN3 S_N QS VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMP3 S_N QS VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN4 S QS_N VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMP4 S QS_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* CO = P ? CI : A
XMQ9 QCO P CI VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMQ10 QCO P_N A VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMQ11 QCO_N P CI_N VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMQ12 QCO_N P_N A_N VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMN5 CO_N QCO VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMP5 CO_N QCO VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN6 CO QCO_N VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMP6 CO QCO_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends npx_fa_ll
