* npx_cmp42: 4-2 counter of two full adders, X1 + X2 + X3 + X4 + CI = S + 2 (C + CO), dual rail
.subckt npx_cmp42 X1 X1_N X2 X2_N X3 X3_N X4 X4_N CI CI_N S S_N C C_N CO CO_N VDD VSS
* first counter, CO independent of CI
* P1 = X1 ^ X2: QP1 = X2_N ? X1 : X1_N
XMQ1 QP1 X2_N X1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMQ2 QP1 X2 X1_N VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMQ3 QP1_N X2_N X1_N VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMQ4 QP1_N X2 X1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMN1 P1_N QP1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMP1 P1_N QP1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN2 P1 QP1_N VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMP2 P1 QP1_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* X1B = X1, restored apart from the pass network of P1 for the carry mux
XMN3 X1B X1_N VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMP3 X1B X1_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN4 X1B_N X1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMP4 X1B_N X1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* M = X3 ^ P1: QM = P1_N ? X3 : X3_N
XMQ5 QM P1_N X3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMQ6 QM P1 X3_N VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMQ7 QM_N P1_N X3_N VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMQ8 QM_N P1 X3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMN5 M_N QM VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMP5 M_N QM VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN6 M QM_N VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMP6 M QM_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* CO = P1 ? X3 : X1B
XMQ9 QCO P1 X3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMQ10 QCO P1_N X1B VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMQ11 QCO_N P1 X3_N VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMQ12 QCO_N P1_N X1B_N VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMN7 CO_N QCO VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMP7 CO_N QCO VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN8 CO QCO_N VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMP8 CO QCO_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* second counter
* P2 = X4 ^ M: QP2 = M_N ? X4 : X4_N
XMQ13 QP2 M_N X4 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMQ14 QP2 M X4_N VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMQ15 QP2_N M_N X4_N VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMQ16 QP2_N M X4 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMN9 P2_N QP2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMP9 P2_N QP2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN10 P2 QP2_N VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMP10 P2 QP2_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* X4B = X4, restored apart from the pass network of P2 for the carry mux
XMN11 X4B X4_N VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMP11 X4B X4_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN12 X4B_N X4 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMP12 X4B_N X4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* S = CI ^ P2: QS = P2_N ? CI : CI_N
XMQ17 QS P2_N CI VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMQ18 QS P2 CI_N VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMQ19 QS_N P2_N CI_N VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMQ20 QS_N P2 CI VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMN13 S_N QS VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMP13 S_N QS VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN14 S QS_N VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMP14 S QS_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* C = P2 ? CI : X4B
XMQ21 QC P2 CI VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMQ22 QC P2_N X4B VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMQ23 QC_N P2 CI_N VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMQ24 QC_N P2_N X4B_N VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMN15 C_N QC VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMP15 C_N QC VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN16 C QC_N VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMP16 C QC_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
.ends npx_cmp42
