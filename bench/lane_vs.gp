# gnuplot -e "operating='a/wave.txt'; zero='b/wave.txt'; from=1.6; to=9.9; out='vs.png'; heading='...'" bench/lane_vs.gp
if (!exists("operating") || !exists("zero") || !exists("out") || !exists("from") || !exists("to")) {
    print "lane_vs.gp: set operating, zero, from, to (ns) and out with -e"
    exit status 1
}
if (!exists("heading")) heading = ""

set terminal pngcairo size 800,450 font ",10"
set output out
set title heading
set xlabel "time (ns)"
set ylabel "vs at the slice (mV)"
set grid lc rgb "#d0d0d0"
set key top right
set autoscale xfix
set format x "%g"
set object 1 rect from from, graph 0 to to, graph 1 fc rgb "#eeeeee" fs solid noborder behind

# wave.txt of the lane: column 8 is v(vsx)
plot zero using ($1 * 1e9):($8 * 1e3) every ::1 with lines lw 0.8 lc rgb "#b03030" title "first lane's start (vs/200, channel at zero)", \
     operating using ($1 * 1e9):($8 * 1e3) every ::1 with lines lw 0.8 lc rgb "#1f4e99" title "start in operation"
