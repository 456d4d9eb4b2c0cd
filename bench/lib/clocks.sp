* bench clocks through kit buffers on the bench supply vddb
* needs BUFx4_ASAP7_75t_L from bench/lib/kitcell.sh and the corner's vdd parameter
* period is the ck2i/ck2q period (500p at 16 Gb/s, 400p at 20 Gb/s); every edge follows from it
* ck2i first rises at start, ck2q a quarter period later and ck4p0 ck4offset after ck2i, at the sources (start and start + ck4offset at least 5 ps)
* each source repeats its period until the end of the run
.subckt bench_clocks vddb vssb ck2i ck2q ck4p0 ck4p90 ck4p180 ck4p270 start=200p ck4offset=80p period=500p

* ck2i and ck2q, 10 ps edges
vck2i src2i vssb pwl(0 0 10p {vdd} {period/2} {vdd} {period/2+10p} 0 {period} 0) r=0 td={start-5p}
vck2q src2q vssb pwl(0 0 10p {vdd} {period/2} {vdd} {period/2+10p} 0 {period} 0) r=0 td={start+period/4-5p}

* ck4 phases at twice the rate, an eighth of the period apart
vck4p0 src4p0 vssb pwl(0 0 10p {vdd} {period/4} {vdd} {period/4+10p} 0 {period/2} 0) r=0 td={start+ck4offset-5p}
vck4p90 src4p90 vssb pwl(0 0 10p {vdd} {period/4} {vdd} {period/4+10p} 0 {period/2} 0) r=0 td={start+ck4offset+period/8-5p}
vck4p180 src4p180 vssb pwl(0 0 10p {vdd} {period/4} {vdd} {period/4+10p} 0 {period/2} 0) r=0 td={start+ck4offset+period/4-5p}
vck4p270 src4p270 vssb pwl(0 0 10p {vdd} {period/4} {vdd} {period/4+10p} 0 {period/2} 0) r=0 td={start+ck4offset+3*period/8-5p}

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
