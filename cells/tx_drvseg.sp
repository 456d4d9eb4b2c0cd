.subckt tx_drvseg vdd vs vss txp txn dm dmb dp dpb post en_base
+ en_pu0 en_pu1 en_pu2 en_pu3 en_pu4 en_pu5 en_pu6 en_pu7 en_pd0 en_pd1 en_pd2 en_pd3 en_pd4 en_pd5 en_pd6 en_pd7
+ units=1 dvt_pup=0 dvt_pdp=0 dvt_pun=0 dvt_pdn=0

* leg weights in LSB of 1/(464k) per unit: base 64, bit b 2^b; leg sizes and gate stages from
* bench/lib/rules.sp

* select and data path: one stage for every 28 fins of NAND input on each data net, so that a
* small segment, whose leg gates load its data nets more a unit, gets the stages to match (24 in
* the main segment, 3 to 6 in the post segments). The data nets carry two wire loads a stage, more
* than one a unit in every segment.
.param stages={selstages(units)}
x_sel vdd vss dm dmb dp dpb post dt dc tx_ffesel mult={stages}
c_dt dt vss {2*0.15f*cscale*wl} m={stages}
c_dc dc vss {2*0.15f*cscale*wl} m={stages}

* leg gates
x_pre vdd vss dt dc en_base en_pu0 en_pu1 en_pu2 en_pu3 en_pu4 en_pu5 en_pu6 en_pu7
+ en_pd0 en_pd1 en_pd2 en_pd3 en_pd4 en_pd5 en_pd6 en_pd7
+ pup_base pup0 pup1 pup2 pup3 pup4 pup5 pup6 pup7
+ pdp_base pdp0 pdp1 pdp2 pdp3 pdp4 pdp5 pdp6 pdp7
+ pun_base pun0 pun1 pun2 pun3 pun4 pun5 pun6 pun7
+ pdn_base pdn0 pdn1 pdn2 pdn3 pdn4 pdn5 pdn6 pdn7
+ tx_predrv units={units}

* gate nets run along their legs
.param span_base={legspan(64*units)} span0={legspan(units)} span1={legspan(2*units)} span2={legspan(4*units)} span3={legspan(8*units)}
.param span4={legspan(16*units)} span5={legspan(32*units)} span6={legspan(64*units)} span7={legspan(128*units)}

* P pull-up
x_pup_base vs txp pup_base vss tx_drvleg fins={legfins_pu(64*units)} r={legres_pu(64*units)} dvt={dvt_pup}
x_pup0 vs txp pup0 vss tx_drvleg fins={legfins_pu(units)} r={legres_pu(units)} dvt={dvt_pup}
x_pup1 vs txp pup1 vss tx_drvleg fins={legfins_pu(2*units)} r={legres_pu(2*units)} dvt={dvt_pup}
x_pup2 vs txp pup2 vss tx_drvleg fins={legfins_pu(4*units)} r={legres_pu(4*units)} dvt={dvt_pup}
x_pup3 vs txp pup3 vss tx_drvleg fins={legfins_pu(8*units)} r={legres_pu(8*units)} dvt={dvt_pup}
x_pup4 vs txp pup4 vss tx_drvleg fins={legfins_pu(16*units)} r={legres_pu(16*units)} dvt={dvt_pup}
x_pup5 vs txp pup5 vss tx_drvleg fins={legfins_pu(32*units)} r={legres_pu(32*units)} dvt={dvt_pup}
x_pup6 vs txp pup6 vss tx_drvleg fins={legfins_pu(64*units)} r={legres_pu(64*units)} dvt={dvt_pup}
x_pup7 vs txp pup7 vss tx_drvleg fins={legfins_pu(128*units)} r={legres_pu(128*units)} dvt={dvt_pup}
c_pup_base pup_base vss {0.15f*cscale*wl} m={span_base}
c_pup0 pup0 vss {0.15f*cscale*wl} m={span0}
c_pup1 pup1 vss {0.15f*cscale*wl} m={span1}
c_pup2 pup2 vss {0.15f*cscale*wl} m={span2}
c_pup3 pup3 vss {0.15f*cscale*wl} m={span3}
c_pup4 pup4 vss {0.15f*cscale*wl} m={span4}
c_pup5 pup5 vss {0.15f*cscale*wl} m={span5}
c_pup6 pup6 vss {0.15f*cscale*wl} m={span6}
c_pup7 pup7 vss {0.15f*cscale*wl} m={span7}

* P pull-down
x_pdp_base txp vss pdp_base vss tx_drvleg fins={legfins_pd(64*units)} r={legres_pd(64*units)} dvt={dvt_pdp}
x_pdp0 txp vss pdp0 vss tx_drvleg fins={legfins_pd(units)} r={legres_pd(units)} dvt={dvt_pdp}
x_pdp1 txp vss pdp1 vss tx_drvleg fins={legfins_pd(2*units)} r={legres_pd(2*units)} dvt={dvt_pdp}
x_pdp2 txp vss pdp2 vss tx_drvleg fins={legfins_pd(4*units)} r={legres_pd(4*units)} dvt={dvt_pdp}
x_pdp3 txp vss pdp3 vss tx_drvleg fins={legfins_pd(8*units)} r={legres_pd(8*units)} dvt={dvt_pdp}
x_pdp4 txp vss pdp4 vss tx_drvleg fins={legfins_pd(16*units)} r={legres_pd(16*units)} dvt={dvt_pdp}
x_pdp5 txp vss pdp5 vss tx_drvleg fins={legfins_pd(32*units)} r={legres_pd(32*units)} dvt={dvt_pdp}
x_pdp6 txp vss pdp6 vss tx_drvleg fins={legfins_pd(64*units)} r={legres_pd(64*units)} dvt={dvt_pdp}
x_pdp7 txp vss pdp7 vss tx_drvleg fins={legfins_pd(128*units)} r={legres_pd(128*units)} dvt={dvt_pdp}
c_pdp_base pdp_base vss {0.15f*cscale*wl} m={span_base}
c_pdp0 pdp0 vss {0.15f*cscale*wl} m={span0}
c_pdp1 pdp1 vss {0.15f*cscale*wl} m={span1}
c_pdp2 pdp2 vss {0.15f*cscale*wl} m={span2}
c_pdp3 pdp3 vss {0.15f*cscale*wl} m={span3}
c_pdp4 pdp4 vss {0.15f*cscale*wl} m={span4}
c_pdp5 pdp5 vss {0.15f*cscale*wl} m={span5}
c_pdp6 pdp6 vss {0.15f*cscale*wl} m={span6}
c_pdp7 pdp7 vss {0.15f*cscale*wl} m={span7}

* N pull-up
x_pun_base vs txn pun_base vss tx_drvleg fins={legfins_pu(64*units)} r={legres_pu(64*units)} dvt={dvt_pun}
x_pun0 vs txn pun0 vss tx_drvleg fins={legfins_pu(units)} r={legres_pu(units)} dvt={dvt_pun}
x_pun1 vs txn pun1 vss tx_drvleg fins={legfins_pu(2*units)} r={legres_pu(2*units)} dvt={dvt_pun}
x_pun2 vs txn pun2 vss tx_drvleg fins={legfins_pu(4*units)} r={legres_pu(4*units)} dvt={dvt_pun}
x_pun3 vs txn pun3 vss tx_drvleg fins={legfins_pu(8*units)} r={legres_pu(8*units)} dvt={dvt_pun}
x_pun4 vs txn pun4 vss tx_drvleg fins={legfins_pu(16*units)} r={legres_pu(16*units)} dvt={dvt_pun}
x_pun5 vs txn pun5 vss tx_drvleg fins={legfins_pu(32*units)} r={legres_pu(32*units)} dvt={dvt_pun}
x_pun6 vs txn pun6 vss tx_drvleg fins={legfins_pu(64*units)} r={legres_pu(64*units)} dvt={dvt_pun}
x_pun7 vs txn pun7 vss tx_drvleg fins={legfins_pu(128*units)} r={legres_pu(128*units)} dvt={dvt_pun}
c_pun_base pun_base vss {0.15f*cscale*wl} m={span_base}
c_pun0 pun0 vss {0.15f*cscale*wl} m={span0}
c_pun1 pun1 vss {0.15f*cscale*wl} m={span1}
c_pun2 pun2 vss {0.15f*cscale*wl} m={span2}
c_pun3 pun3 vss {0.15f*cscale*wl} m={span3}
c_pun4 pun4 vss {0.15f*cscale*wl} m={span4}
c_pun5 pun5 vss {0.15f*cscale*wl} m={span5}
c_pun6 pun6 vss {0.15f*cscale*wl} m={span6}
c_pun7 pun7 vss {0.15f*cscale*wl} m={span7}

* N pull-down
x_pdn_base txn vss pdn_base vss tx_drvleg fins={legfins_pd(64*units)} r={legres_pd(64*units)} dvt={dvt_pdn}
x_pdn0 txn vss pdn0 vss tx_drvleg fins={legfins_pd(units)} r={legres_pd(units)} dvt={dvt_pdn}
x_pdn1 txn vss pdn1 vss tx_drvleg fins={legfins_pd(2*units)} r={legres_pd(2*units)} dvt={dvt_pdn}
x_pdn2 txn vss pdn2 vss tx_drvleg fins={legfins_pd(4*units)} r={legres_pd(4*units)} dvt={dvt_pdn}
x_pdn3 txn vss pdn3 vss tx_drvleg fins={legfins_pd(8*units)} r={legres_pd(8*units)} dvt={dvt_pdn}
x_pdn4 txn vss pdn4 vss tx_drvleg fins={legfins_pd(16*units)} r={legres_pd(16*units)} dvt={dvt_pdn}
x_pdn5 txn vss pdn5 vss tx_drvleg fins={legfins_pd(32*units)} r={legres_pd(32*units)} dvt={dvt_pdn}
x_pdn6 txn vss pdn6 vss tx_drvleg fins={legfins_pd(64*units)} r={legres_pd(64*units)} dvt={dvt_pdn}
x_pdn7 txn vss pdn7 vss tx_drvleg fins={legfins_pd(128*units)} r={legres_pd(128*units)} dvt={dvt_pdn}
c_pdn_base pdn_base vss {0.15f*cscale*wl} m={span_base}
c_pdn0 pdn0 vss {0.15f*cscale*wl} m={span0}
c_pdn1 pdn1 vss {0.15f*cscale*wl} m={span1}
c_pdn2 pdn2 vss {0.15f*cscale*wl} m={span2}
c_pdn3 pdn3 vss {0.15f*cscale*wl} m={span3}
c_pdn4 pdn4 vss {0.15f*cscale*wl} m={span4}
c_pdn5 pdn5 vss {0.15f*cscale*wl} m={span5}
c_pdn6 pdn6 vss {0.15f*cscale*wl} m={span6}
c_pdn7 pdn7 vss {0.15f*cscale*wl} m={span7}
.ends tx_drvseg
