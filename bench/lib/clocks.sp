* bench clocks through kit buffers on the bench supply vddb
* needs BUFx4_ASAP7_75t_L from bench/lib/kitcell.sh, benchedge from bench/lib/rules.sp and the corner's vdd parameter
* period is the ck2i/ck2q period (500p at 16 Gb/s, 400p at 20 Gb/s); every edge follows from it
* ck2i first rises at start, ck2q a quarter period later and ck4p0 ck4offset after ck2i, each the
* middle of a 10 ps edge at the source (start at least 5 ps); each source repeats until the end of the run

* A clock of period per whose edges are benchedge steps, rising at rise (50%) and falling half a
* period later, and 0 until a quarter period before its first rise. The phase wraps in the middle
* of the low half, where both steps have settled, so the wave stays continuous and sets no breakpoint.
.func benchphase(rise, per) {time-rise+per/4-per*floor((time-rise+per/4)/per)}
.func benchclock(rise, per, edge) {time < rise-per/4 ? 0 :
+ 0.5*(tanh((benchphase(rise, per)-per/4)/(0.3641*edge))-tanh((benchphase(rise, per)-3*per/4)/(0.3641*edge)))}

.subckt bench_clocks vddb vssb ck2i ck2q ck4p0 ck4p90 ck4p180 ck4p270 start=200p ck4offset=80p period=500p

* ck2i and ck2q, 10 ps edges
bck2i src2i vssb v={vdd}*benchclock(start, period, 10p)
bck2q src2q vssb v={vdd}*benchclock(start+period/4, period, 10p)

* ck4 phases at twice the rate, an eighth of the period apart
bck4p0 src4p0 vssb v={vdd}*benchclock(start+ck4offset, period/2, 10p)
bck4p90 src4p90 vssb v={vdd}*benchclock(start+ck4offset+period/8, period/2, 10p)
bck4p180 src4p180 vssb v={vdd}*benchclock(start+ck4offset+period/4, period/2, 10p)
bck4p270 src4p270 vssb v={vdd}*benchclock(start+ck4offset+3*period/8, period/2, 10p)

* wire from each source to its buffer
cwsrc2i src2i vssb {0.15f*cscale*wl}
cwsrc2q src2q vssb {0.15f*cscale*wl}
cwsrc4p0 src4p0 vssb {0.15f*cscale*wl}
cwsrc4p90 src4p90 vssb {0.15f*cscale*wl}
cwsrc4p180 src4p180 vssb {0.15f*cscale*wl}
cwsrc4p270 src4p270 vssb {0.15f*cscale*wl}

* kit buffers
xbck2i vssb vddb src2i ck2i BUFx4_ASAP7_75t_L
xbck2q vssb vddb src2q ck2q BUFx4_ASAP7_75t_L
xbck4p0 vssb vddb src4p0 ck4p0 BUFx4_ASAP7_75t_L
xbck4p90 vssb vddb src4p90 ck4p90 BUFx4_ASAP7_75t_L
xbck4p180 vssb vddb src4p180 ck4p180 BUFx4_ASAP7_75t_L
xbck4p270 vssb vddb src4p270 ck4p270 BUFx4_ASAP7_75t_L
.ends bench_clocks
