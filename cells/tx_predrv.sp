* leg gate stages of one segment: P pull-ups and N pull-downs on the true data dt, P pull-downs and
* N pull-ups on its complement dc
.subckt tx_predrv vdd vss dt dc en_base
+ en_pu0 en_pu1 en_pu2 en_pu3 en_pu4 en_pu5 en_pu6 en_pu7 en_pd0 en_pd1 en_pd2 en_pd3 en_pd4 en_pd5 en_pd6 en_pd7
+ pup_base pup0 pup1 pup2 pup3 pup4 pup5 pup6 pup7
+ pdp_base pdp0 pdp1 pdp2 pdp3 pdp4 pdp5 pdp6 pdp7
+ pun_base pun0 pun1 pun2 pun3 pun4 pun5 pun6 pun7
+ pdn_base pdn0 pdn1 pdn2 pdn3 pdn4 pdn5 pdn6 pdn7
+ units=1

* P pull-up
x_pup_base vdd vss dt en_base pup_base tx_leggate inv={gateinv_pu(64*units)} nand={gatenand_pu(64*units)} span={legspan(64*units)}
x_pup0 vdd vss dt en_pu0 pup0 tx_leggate inv={gateinv_pu(units)} nand={gatenand_pu(units)} span={legspan(units)}
x_pup1 vdd vss dt en_pu1 pup1 tx_leggate inv={gateinv_pu(2*units)} nand={gatenand_pu(2*units)} span={legspan(2*units)}
x_pup2 vdd vss dt en_pu2 pup2 tx_leggate inv={gateinv_pu(4*units)} nand={gatenand_pu(4*units)} span={legspan(4*units)}
x_pup3 vdd vss dt en_pu3 pup3 tx_leggate inv={gateinv_pu(8*units)} nand={gatenand_pu(8*units)} span={legspan(8*units)}
x_pup4 vdd vss dt en_pu4 pup4 tx_leggate inv={gateinv_pu(16*units)} nand={gatenand_pu(16*units)} span={legspan(16*units)}
x_pup5 vdd vss dt en_pu5 pup5 tx_leggate inv={gateinv_pu(32*units)} nand={gatenand_pu(32*units)} span={legspan(32*units)}
x_pup6 vdd vss dt en_pu6 pup6 tx_leggate inv={gateinv_pu(64*units)} nand={gatenand_pu(64*units)} span={legspan(64*units)}
x_pup7 vdd vss dt en_pu7 pup7 tx_leggate inv={gateinv_pu(128*units)} nand={gatenand_pu(128*units)} span={legspan(128*units)}

* N pull-down
x_pdn_base vdd vss dt en_base pdn_base tx_leggate inv={gateinv_pd(64*units)} nand={gatenand_pd(64*units)} span={legspan(64*units)}
x_pdn0 vdd vss dt en_pd0 pdn0 tx_leggate inv={gateinv_pd(units)} nand={gatenand_pd(units)} span={legspan(units)}
x_pdn1 vdd vss dt en_pd1 pdn1 tx_leggate inv={gateinv_pd(2*units)} nand={gatenand_pd(2*units)} span={legspan(2*units)}
x_pdn2 vdd vss dt en_pd2 pdn2 tx_leggate inv={gateinv_pd(4*units)} nand={gatenand_pd(4*units)} span={legspan(4*units)}
x_pdn3 vdd vss dt en_pd3 pdn3 tx_leggate inv={gateinv_pd(8*units)} nand={gatenand_pd(8*units)} span={legspan(8*units)}
x_pdn4 vdd vss dt en_pd4 pdn4 tx_leggate inv={gateinv_pd(16*units)} nand={gatenand_pd(16*units)} span={legspan(16*units)}
x_pdn5 vdd vss dt en_pd5 pdn5 tx_leggate inv={gateinv_pd(32*units)} nand={gatenand_pd(32*units)} span={legspan(32*units)}
x_pdn6 vdd vss dt en_pd6 pdn6 tx_leggate inv={gateinv_pd(64*units)} nand={gatenand_pd(64*units)} span={legspan(64*units)}
x_pdn7 vdd vss dt en_pd7 pdn7 tx_leggate inv={gateinv_pd(128*units)} nand={gatenand_pd(128*units)} span={legspan(128*units)}

* P pull-down
x_pdp_base vdd vss dc en_base pdp_base tx_leggate inv={gateinv_pd(64*units)} nand={gatenand_pd(64*units)} span={legspan(64*units)}
x_pdp0 vdd vss dc en_pd0 pdp0 tx_leggate inv={gateinv_pd(units)} nand={gatenand_pd(units)} span={legspan(units)}
x_pdp1 vdd vss dc en_pd1 pdp1 tx_leggate inv={gateinv_pd(2*units)} nand={gatenand_pd(2*units)} span={legspan(2*units)}
x_pdp2 vdd vss dc en_pd2 pdp2 tx_leggate inv={gateinv_pd(4*units)} nand={gatenand_pd(4*units)} span={legspan(4*units)}
x_pdp3 vdd vss dc en_pd3 pdp3 tx_leggate inv={gateinv_pd(8*units)} nand={gatenand_pd(8*units)} span={legspan(8*units)}
x_pdp4 vdd vss dc en_pd4 pdp4 tx_leggate inv={gateinv_pd(16*units)} nand={gatenand_pd(16*units)} span={legspan(16*units)}
x_pdp5 vdd vss dc en_pd5 pdp5 tx_leggate inv={gateinv_pd(32*units)} nand={gatenand_pd(32*units)} span={legspan(32*units)}
x_pdp6 vdd vss dc en_pd6 pdp6 tx_leggate inv={gateinv_pd(64*units)} nand={gatenand_pd(64*units)} span={legspan(64*units)}
x_pdp7 vdd vss dc en_pd7 pdp7 tx_leggate inv={gateinv_pd(128*units)} nand={gatenand_pd(128*units)} span={legspan(128*units)}

* N pull-up
x_pun_base vdd vss dc en_base pun_base tx_leggate inv={gateinv_pu(64*units)} nand={gatenand_pu(64*units)} span={legspan(64*units)}
x_pun0 vdd vss dc en_pu0 pun0 tx_leggate inv={gateinv_pu(units)} nand={gatenand_pu(units)} span={legspan(units)}
x_pun1 vdd vss dc en_pu1 pun1 tx_leggate inv={gateinv_pu(2*units)} nand={gatenand_pu(2*units)} span={legspan(2*units)}
x_pun2 vdd vss dc en_pu2 pun2 tx_leggate inv={gateinv_pu(4*units)} nand={gatenand_pu(4*units)} span={legspan(4*units)}
x_pun3 vdd vss dc en_pu3 pun3 tx_leggate inv={gateinv_pu(8*units)} nand={gatenand_pu(8*units)} span={legspan(8*units)}
x_pun4 vdd vss dc en_pu4 pun4 tx_leggate inv={gateinv_pu(16*units)} nand={gatenand_pu(16*units)} span={legspan(16*units)}
x_pun5 vdd vss dc en_pu5 pun5 tx_leggate inv={gateinv_pu(32*units)} nand={gatenand_pu(32*units)} span={legspan(32*units)}
x_pun6 vdd vss dc en_pu6 pun6 tx_leggate inv={gateinv_pu(64*units)} nand={gatenand_pu(64*units)} span={legspan(64*units)}
x_pun7 vdd vss dc en_pu7 pun7 tx_leggate inv={gateinv_pu(128*units)} nand={gatenand_pu(128*units)} span={legspan(128*units)}
.ends tx_predrv
