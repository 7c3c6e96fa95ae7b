* cal_fsm -- GENERATED, do not edit.
* Made by scripts/synth_cal_fsm.sh (Yosys 0.69+post (git sha1 v0.69, Release, GNU /usr/bin/c++ 14.2.0)) from rtl/cal_fsm.sv,
* mapped onto sg13g2_stdcell (sg13g2_stdcell_typ_1p20V_25C.lib); instances use the
* kit's stdcell SPICE subckts, pins in their order, supplies vddd and vss last.
.subckt cal_fsm clk rst_n en cmp rst_pr rst_ro clk_cmp code0 code1 code2 code3 code4 code5 code6 code7 done err vddd vss
X0 code7 n1 vddd vss sg13g2_inv_1
X1 rst_ro n2 vddd vss sg13g2_inv_1
X2 rst_pr n3 vddd vss sg13g2_inv_1
X3 n4 cnt_3_ vddd vss sg13g2_inv_1
X4 n5 cmp vddd vss sg13g2_inv_1
X5 n6 state_2_ vddd vss sg13g2_inv_1
X6 n7 state_5_ vddd vss sg13g2_inv_1
X7 n8 state_6_ vddd vss sg13g2_inv_1
X8 n9 code3 vddd vss sg13g2_inv_1
X9 n10 n11 vddd vss sg13g2_inv_1
X10 n12 run_n n11 vddd vss sg13g2_or2_1
X11 n13 cnt_3_ cnt_2_ cnt_1_ vddd vss sg13g2_and3_1
X12 n14 cnt_0_ n13 vddd vss sg13g2_nand2_1
X13 n15 run_n n10 n14 state_4_ vddd vss sg13g2_a22oi_1
X14 n16 n15 vddd vss sg13g2_inv_1
X15 n17 cnt_3_ cnt_2_ vddd vss sg13g2_nor2_1
X16 n18 cnt_0_ cnt_1_ n17 vddd vss sg13g2_nand3_1
X17 n19 state_2_ n18 vddd vss sg13g2_nand2_1
X18 n20 cnt_0_ state_4_ n13 vddd vss sg13g2_nand3_1
X19 n21 n19 n20 vddd vss sg13g2_nand2_1
X20 n22 cnt_0_ state_6_ vddd vss sg13g2_nand2_1
X21 n23 n8 n14 vddd vss sg13g2_nor2_1
X22 n24 cnt_3_ cnt_2_ cnt_1_ vddd vss sg13g2_nor3_1
X23 n25 cnt_0_ n24 n7 vddd vss sg13g2_a21oi_1
X24 n26 state_1_ n25 vddd vss sg13g2_or2_1
X25 n27 state_6_ n14 vddd vss sg13g2_nand2_1
X26 n28 cnt_0_ cnt_1_ state_2_ n17 vddd vss sg13g2_nand4_1
X27 n29 n27 n28 vddd vss sg13g2_nand2_1
X28 arst_n rst_n en vddd vss sg13g2_and2_1
X29 n30 rst_pr n20 vddd vss sg13g2_nand2_1
X30 n31 state_2_ state_5_ vddd vss sg13g2_or2_1
X31 n32 state_1_ n11 vddd vss sg13g2_nand2b_1
X32 n33 n31 n32 vddd vss sg13g2_nor2_1
X33 n34 state_6_ state_4_ n31 n32 vddd vss sg13g2_or4_1
X34 n35 cnt_0_ cnt_1_ n34 vddd vss sg13g2_nand3_1
X35 n36 cnt_0_ cnt_2_ cnt_1_ n34 vddd vss sg13g2_nand4_1
X36 n37 n31 n32 vddd vss sg13g2_nand2b_1
X37 n38 n14 n37 vddd vss sg13g2_nand2_1
X38 n39 n4 n36 n38 n34 vddd vss sg13g2_a22oi_1
X39 n40 n34 n37 cnt_0_ vddd vss sg13g2_a21oi_1
X40 n41 cnt_0_ n34 n40 vddd vss sg13g2_a21oi_1
X41 n42 cnt_1_ n17 n6 vddd vss sg13g2_a21oi_1
X42 n43 n22 n42 vddd vss sg13g2_or2_1
X43 n44 n22 n42 n28 vddd vss sg13g2_o21ai_1
X44 n45 n17 n44 code6 vddd vss sg13g2_a21oi_1
X45 n46 cmp cnt_1_ n17 vddd vss sg13g2_nand3_1
X46 n47 state_6_ n46 vddd vss sg13g2_nand2_1
X47 n48 n44 n47 n45 vddd vss sg13g2_a21oi_1
X48 n49 cnt_1_ cnt_2_ vddd vss sg13g2_nand2b_1
X49 n50 cnt_3_ n49 vddd vss sg13g2_nor2_1
X50 n51 n43 n50 n44 vddd vss sg13g2_o21ai_1
X51 n52 cmp n49 vddd vss sg13g2_nor2_1
X52 n53 cnt_1_ n17 n52 n4 vddd vss sg13g2_a22oi_1
X53 n54 n43 n53 vddd vss sg13g2_nor2_1
X54 n55 code5 n51 n54 vddd vss sg13g2_a21o_1
X55 n56 n2 state_1_ vddd vss sg13g2_or2_1
X56 n57 cnt_0_ state_5_ n24 vddd vss sg13g2_nand3_1
X57 n58 done n57 vddd vss sg13g2_nand2b_1
X58 n59 n4 cnt_2_ cnt_1_ vddd vss sg13g2_and3_1
X59 n60 n43 n59 n44 vddd vss sg13g2_o21ai_1
X60 n61 n5 n59 n50 vddd vss sg13g2_a21oi_1
X61 n62 n43 n61 vddd vss sg13g2_nor2_1
X62 n63 code4 n60 n62 vddd vss sg13g2_a21o_1
X63 n64 state_6_ clk_cmp n22 vddd vss sg13g2_o21ai_1
X64 n65 n64 vddd vss sg13g2_inv_1
X65 n66 n4 cnt_2_ vddd vss sg13g2_nor2_1
X66 n67 n4 cnt_2_ cnt_1_ vddd vss sg13g2_nor3_1
X67 n68 n59 n67 n44 vddd vss sg13g2_o21ai_1
X68 n69 cmp n67 n8 vddd vss sg13g2_a21o_1
X69 n70 n9 n68 n69 n44 vddd vss sg13g2_a22oi_1
X70 n71 n44 n66 code2 vddd vss sg13g2_a21oi_1
X71 n72 cmp cnt_1_ n66 vddd vss sg13g2_nand3_1
X72 n73 state_6_ n72 vddd vss sg13g2_nand2_1
X73 n74 n44 n73 n71 vddd vss sg13g2_a21oi_1
X74 n75 n4 n49 vddd vss sg13g2_nor2_1
X75 n76 n43 n75 n44 vddd vss sg13g2_o21ai_1
X76 n77 cnt_3_ n52 n66 cnt_1_ vddd vss sg13g2_a22oi_1
X77 n78 n43 n77 vddd vss sg13g2_nor2_1
X78 n79 code1 n76 n78 vddd vss sg13g2_a21o_1
X79 n80 n13 n43 n44 vddd vss sg13g2_o21ai_1
X80 n81 n5 n13 n75 vddd vss sg13g2_a21oi_1
X81 n82 n43 n81 vddd vss sg13g2_nor2_1
X82 n83 code0 n80 n82 vddd vss sg13g2_a21o_1
X83 n84 code4 code3 code2 code1 vddd vss sg13g2_nand4_1
X84 n85 code7 code0 code6 code5 vddd vss sg13g2_nand4_1
X85 n86 n84 n85 vddd vss sg13g2_nor2_1
X86 n87 code4 code3 code2 code1 vddd vss sg13g2_nor4_1
X87 n88 code7 code0 code6 code5 vddd vss sg13g2_nor4_1
X88 n89 n87 n88 n86 vddd vss sg13g2_a21oi_1
X89 n90 err n57 vddd vss sg13g2_nand2_1
X90 n91 n57 n89 n90 vddd vss sg13g2_o21ai_1
X91 n92 state_5_ n33 vddd vss sg13g2_nor2_1
X92 n93 cnt_2_ n35 vddd vss sg13g2_xor2_1
X93 n94 n19 n92 n93 vddd vss sg13g2_a21oi_1
X94 n95 n24 n44 vddd vss sg13g2_and2_1
X95 n96 n24 n44 n1 vddd vss sg13g2_a21oi_1
X96 n97 n8 n44 n95 n5 n96 vddd vss sg13g2_a221oi_1
X97 n98 cnt_0_ n34 cnt_1_ vddd vss sg13g2_a21oi_1
X98 n99 n25 n33 vddd vss sg13g2_or2_1
X99 n100 state_2_ n99 n35 vddd vss sg13g2_o21ai_1
X100 n101 n98 n100 vddd vss sg13g2_nor2_1
X101 cnt_0_ clk n41 run_n vddd vss sg13g2_dfrbpq_1
X102 cnt_3_ clk n39 run_n vddd vss sg13g2_dfrbpq_1
X103 cnt_2_ clk n94 run_n vddd vss sg13g2_dfrbpq_1
X104 run_n clk sync_0_ arst_n vddd vss sg13g2_dfrbpq_1
X105 state_4_ clk n16 run_n vddd vss sg13g2_dfrbpq_1
X106 code1 clk n79 run_n vddd vss sg13g2_dfrbpq_1
X107 code2 clk n74 run_n vddd vss sg13g2_dfrbpq_1
X108 code3 clk n70 run_n vddd vss sg13g2_dfrbpq_1
X109 clk_cmp clk n65 run_n vddd vss sg13g2_dfrbpq_1
X110 code4 clk n63 run_n vddd vss sg13g2_dfrbpq_1
X111 done clk n58 run_n vddd vss sg13g2_dfrbpq_1
X112 state_1_ clk n23 run_n vddd vss sg13g2_dfrbpq_1
X113 cnt_1_ clk n101 run_n vddd vss sg13g2_dfrbpq_1
X114 n2 clk n56 run_n vddd vss sg13g2_dfrbpq_1
X115 n3 clk n30 run_n vddd vss sg13g2_dfrbpq_1
X116 code0 clk n83 run_n vddd vss sg13g2_dfrbpq_1
X117 code5 clk n55 run_n vddd vss sg13g2_dfrbpq_1
X118 state_5_ clk n26 run_n vddd vss sg13g2_dfrbpq_1
X119 err clk n91 run_n vddd vss sg13g2_dfrbpq_1
X120 sync_0_ clk arst_n arst_n vddd vss sg13g2_dfrbpq_1
X121 state_6_ clk n29 run_n vddd vss sg13g2_dfrbpq_1
X122 state_2_ clk n21 run_n vddd vss sg13g2_dfrbpq_1
X123 code6 clk n48 run_n vddd vss sg13g2_dfrbpq_1
X124 n1 clk n97 run_n vddd vss sg13g2_dfrbpq_1
X125 n11 clk n12 run_n vddd vss sg13g2_dfrbpq_1
.ends cal_fsm
