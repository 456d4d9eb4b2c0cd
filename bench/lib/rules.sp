* junction and wire-load rules shared by every deck

* junctions: each fin's source and drain region is one 27 nm fin pitch wide and 34 nm long
* (54 nm poly pitch less the 20 nm gate); the edge against the gate carries no sidewall
.func jarea(n) {n*27n*34n}
.func jperim(n) {n*27n+68n}

* wire-load factor: 1 for estimated loads, 2 for the doubled-load study
.param wl=1

* solver: KLU, because Sparse 1.3 stalled at femtosecond steps on decks with eight or more kit buffers
.options klu
