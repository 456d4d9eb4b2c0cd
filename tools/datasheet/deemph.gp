# gnuplot -e "data='deemph_ss.dat'; out='deemph_ss.png'; heading='...'" tools/datasheet/deemph.gp
# The data are post_code deemphasis_db ideal_db, one line a code.
if (!exists("data") || !exists("out")) {
    print "deemph.gp: set data and out with -e"
    exit status 1
}
if (!exists("heading")) heading = ""

set terminal pngcairo size 700,450 font ",10"
set output out
set title heading
set xlabel "post code k"
set ylabel "de-emphasis (dB)"
set xrange [-0.5:23.5]
set xtics 0, 2, 23
set grid lc rgb "#d0d0d0"
set key top left

# limit of the specification at the largest code
set arrow 1 from graph 0, first 9 to graph 1, first 9 nohead dt 3 lc rgb "#808080"
set label 1 "9 dB" at 0.3, 9.4 tc rgb "#606060"

plot data skip 1 using 1:3 with lines dt 2 lw 1.5 lc rgb "#808080" title "ideal, 20 log10(64/(64-2k))", \
     data skip 1 using 1:2 with linespoints pt 7 ps 0.8 lw 1.5 lc rgb "#1f4e99" title "measured at mid-bit"
