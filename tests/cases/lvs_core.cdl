* egtam_core: LVS (CDL) netlist written by egtam

.subckt inv_n4_p8_l0p13 A Y VDD VSS
MP Y A VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1 m=1
MN Y A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
.ends inv_n4_p8_l0p13

.subckt nand2_n4_p2_ln0p52_lp0p26 A B Y VDD VSS
MPA Y A VDD VDD sg13_lv_pmos w=2u l=0.26u ng=1 m=1
MPB Y B VDD VDD sg13_lv_pmos w=2u l=0.26u ng=1 m=1
MNA Y A X VSS sg13_lv_nmos w=4u l=0.52u ng=1 m=1
MNB X B VSS VSS sg13_lv_nmos w=4u l=0.52u ng=1 m=1
.ends nand2_n4_p2_ln0p52_lp0p26

.subckt cmim_w5p22_l5p22 PLUS MINUS
CC PLUS MINUS cap_cmim w=5.22u l=5.22u m=1
.ends cmim_w5p22_l5p22

.subckt inv_n2p4_p3p6_l0p13 A Y VDD VSS
MP Y A VDD VDD sg13_lv_pmos w=3.6u l=0.13u ng=1 m=1
MN Y A VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
.ends inv_n2p4_p3p6_l0p13

.subckt cmim_w8p5_l8p5 PLUS MINUS
CC PLUS MINUS cap_cmim w=8.5u l=8.5u m=1
.ends cmim_w8p5_l8p5

.subckt seitz_n1_p2_l0p26 A S Y VDD VSS
MP Y A S VDD sg13_lv_pmos w=2u l=0.26u ng=1 m=1
MN Y A VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1 m=1
.ends seitz_n1_p2_l0p26

.subckt inv_n1_p2_l0p13 A Y VDD VSS
MP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
MN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends inv_n1_p2_l0p13

.subckt egtam_core A B OUTA OUTB VDD VSS
Xibuf_a0 A ibuf_a_1 VDD VSS inv_n4_p8_l0p13
Xibuf_a1 ibuf_a_1 a0 VDD VSS inv_n4_p8_l0p13
Xtoff_a_nand VDD a0 a_r VDD VSS nand2_n4_p2_ln0p52_lp0p26
Xtoff_a_c a_r VSS cmim_w5p22_l5p22
Xtoff_a0 a_r a_d VDD VSS inv_n2p4_p3p6_l0p13
Xibuf_b0 B ibuf_b_1 VDD VSS inv_n4_p8_l0p13
Xibuf_b1 ibuf_b_1 b0 VDD VSS inv_n4_p8_l0p13
Xtoff_b_nand VDD b0 b_r VDD VSS nand2_n4_p2_ln0p52_lp0p26
Xtoff_b_c b_r VSS cmim_w5p22_l5p22
Xtoff_b0 b_r b_d VDD VSS inv_n2p4_p3p6_l0p13
Xnand1a q1b a0 q1a VDD VSS nand2_n4_p2_ln0p52_lp0p26
Xtd1a_drv0 q1a td1a_1 VDD VSS inv_n2p4_p3p6_l0p13
Xtd1a_drv1 td1a_1 fb1b VDD VSS inv_n2p4_p3p6_l0p13
Xc1a_0 q1a VSS cmim_w8p5_l8p5
Xseitz1a q1a q1b g1a VDD VSS seitz_n1_p2_l0p26
Xout1a g1a OUTA VDD VSS inv_n1_p2_l0p13
Xnand1b fb1b b_d q1b VDD VSS nand2_n4_p2_ln0p52_lp0p26
Xc1b_0 q1b VSS cmim_w8p5_l8p5
Xseitz1b q1b q1a g1b VDD VSS seitz_n1_p2_l0p26
Xout1b g1b dum1b VDD VSS inv_n1_p2_l0p13
Xnand2a fb2a a_d q2a VDD VSS nand2_n4_p2_ln0p52_lp0p26
Xc2a_0 q2a VSS cmim_w8p5_l8p5
Xseitz2a q2a q2b g2a VDD VSS seitz_n1_p2_l0p26
Xout2a g2a dum2a VDD VSS inv_n1_p2_l0p13
Xnand2b q2a b0 q2b VDD VSS nand2_n4_p2_ln0p52_lp0p26
Xtd2b_drv0 q2b td2b_1 VDD VSS inv_n2p4_p3p6_l0p13
Xtd2b_drv1 td2b_1 fb2a VDD VSS inv_n2p4_p3p6_l0p13
Xc2b_0 q2b VSS cmim_w8p5_l8p5
Xseitz2b q2b q2a g2b VDD VSS seitz_n1_p2_l0p26
Xout2b g2b OUTB VDD VSS inv_n1_p2_l0p13
.ends egtam_core
