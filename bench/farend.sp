* far-end load: pads and a 100 ohm differential termination

.subckt farend rxp rxn vss
cpadp rxp vss {200f*cscale}
cpadn rxn vss {200f*cscale}

* termination and its common-mode capacitor are bench parts, so they do not spread with the corner
rtermp rxp common 50
rtermn rxn common 50
ccommon common vss 10p
cwire common vss {0.15f*cscale*wl}
.ends
