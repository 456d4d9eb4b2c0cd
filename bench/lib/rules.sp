* junction, wire-load and driver sizing rules shared by every deck

* junctions: each fin's source and drain region is one 27 nm fin pitch wide and 34 nm long
* (54 nm poly pitch less the 20 nm gate); the edge against the gate carries no sidewall
.func jarea(n) {n*27n*34n}
.func jperim(n) {n*27n+68n}

* wire-load factor: 1 for estimated loads, 2 for the doubled-load study
.param wl=1

* solver: KLU, because Sparse 1.3 stalled at femtosecond steps on decks with eight or more kit buffers
.options klu

* driver legs, by LSB of conductance (64 per unit for a base leg, 2^b per unit for trim bit b):
* switch fins for 15% or less of the leg at mid-swing at ss, where one fin is 11.1k in a pull-up
* and 7.3k in a pull-down (tables/gmid_nmos_lvt_ss.csv); the resistor takes the leg's share of
* 464k less the switch's incremental resistance at tt, 3.05k (pull-up) or 5.39k (pull-down) a fin
.func legfins_pu(lsb) {ceil(0.126*lsb)}
.func legfins_pd(lsb) {ceil(0.0875*lsb)}
.func legres_pu(lsb) {464k/lsb - 3.05k/legfins_pu(lsb)}
.func legres_pd(lsb) {464k/lsb - 5.39k/legfins_pd(lsb)}

* leg gate stage of a leg of lsb LSB: the NAND with its trim bit and the inverter that drive the
* leg's gate. The gate net, the NAND output and its stack node run along the leg, one wire load for
* each unit of its side's leg width that the leg spans (a unit's nine legs hold 319 LSB). The
* inverter drives the leg's fins and that wire (2.5 fins a load) at a fan-out of 2.2 (pull-up) or
* 1.8 (pull-down), whose gate also carries its inner node's Miller charge, for edges under 15 ps at
* ss; the NAND works at effort 4 into the inverter, its wire and 3.5 fins of drains
* (tables/fo4_ss.csv). Inverter fins round up, so that the smallest legs keep their edges.
.func legspan(lsb) {max(1, nint(lsb/319))}
.func gateinv(fins, fanout, span) {ceil((fins+2.5*span)/(2*fanout))}
.func gatenand(inv, span) {max(1, nint((2*inv+2.5*span+3.5)/8))}
.func gateinv_pu(lsb) {gateinv(legfins_pu(lsb), 2.2, legspan(lsb))}
.func gateinv_pd(lsb) {gateinv(legfins_pd(lsb), 1.8, legspan(lsb))}
.func gatenand_pu(lsb) {gatenand(gateinv_pu(lsb), legspan(lsb))}
.func gatenand_pd(lsb) {gatenand(gateinv_pd(lsb), legspan(lsb))}

* NAND input that a leg position puts on each data net of its segment: one pull-up and one
* pull-down gate stage, 3 fins for each fin of NAND (2 n and 1 p)
.func gateload(lsb) {3*(gatenand_pu(lsb)+gatenand_pd(lsb))}

* select stages of a segment of u units, one for every 28 fins of NAND input on each data net
.func selload(u) {gateload(64*u)+gateload(u)+gateload(2*u)+gateload(4*u)+gateload(8*u)+gateload(16*u)+gateload(32*u)+gateload(64*u)+gateload(128*u)}
.func selstages(u) {max(1, nint(selload(u)/28))}

* bench edges: a smooth step from 0 to 1 in place of a linear ramp that starts at start and lasts
* edge. It keeps the ramp's 50% time and its 10-90% time of 0.8 edge, and unlike a PWL corner it
* sets no breakpoint, which would cut the time step. Behind a kit buffer its edges land within
* 0.05 ps of the ramp's at ss.
.func benchedge(start, edge) {0.5+0.5*tanh((time-start-edge/2)/(0.3641*edge))}
