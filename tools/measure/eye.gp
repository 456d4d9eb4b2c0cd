# gnuplot -e "data='eye.txt'; out='eye.png'; heading='lane, tt, long channel'" tools/measure/eye.gp
if (!exists("data") || !exists("out")) {
    print "eye.gp: set data and out with -e"
    exit status 1
}
if (!exists("heading")) heading = ""

set terminal pngcairo size 700,450 font ",10"
set output out
set title heading
set xlabel "time from sampling instant (ps)"
set ylabel "differential voltage (mV)"
set grid lc rgb "#d0d0d0"
set xzeroaxis lt -1
set key off
set autoscale xfix
set offsets 0, 0, graph 0.08, graph 0.08
set arrow from 0, graph 0 to 0, graph 1 nohead dt 2 lc rgb "#808080"
plot data using 1:2 with lines lw 0.6 lc rgb "#1f4e99"
