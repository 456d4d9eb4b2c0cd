# gnuplot -e "short='a.txt'; long='b.txt'; out='train.png'; heading='training, tt'" model/train.gp
# The traces are tx_model train --trace tables: run time_us state post_code level_mv post_sum preset fom.
if (!exists("short") || !exists("long") || !exists("out")) {
    print "train.gp: set short, long and out with -e"
    exit status 1
}
if (!exists("heading")) heading = ""

set terminal pngcairo size 800,800 font ",10"
set output out
set multiplot layout 3,1 title heading
set grid lc rgb "#d0d0d0"
set key top right
set xlabel "time from the run command (us)"

set ylabel "post code"
set yrange [-1:24]
plot short skip 2 using 2:($1 == 0 ? $4 : NaN) with steps lw 1.5 lc rgb "#1f4e99" title "short, cold", \
     short skip 2 using 2:($1 == 1 ? $4 : NaN) with steps lw 1.5 dt 2 lc rgb "#1f4e99" title "short, warm", \
     long skip 2 using 2:($1 == 0 ? $4 : NaN) with steps lw 1.5 lc rgb "#b03030" title "long, cold", \
     long skip 2 using 2:($1 == 1 ? $4 : NaN) with steps lw 1.5 dt 2 lc rgb "#b03030" title "long, warm"

set ylabel "preset count inside the level"
set yrange [*:*]
plot short skip 2 using 2:($1 == 0 && $7 >= 0 ? $8 : NaN) with linespoints pt 7 lc rgb "#1f4e99" title "short", \
     long skip 2 using 2:($1 == 0 && $7 >= 0 ? $8 : NaN) with linespoints pt 7 lc rgb "#b03030" title "long"

set ylabel "post sum of the last window"
set arrow 1 from graph 0, first 136 to graph 1, first 136 nohead dt 3 lc rgb "#808080"
set arrow 2 from graph 0, first -136 to graph 1, first -136 nohead dt 3 lc rgb "#808080"
plot short skip 2 using 2:($3 == 4 ? $6 : NaN) with steps lc rgb "#1f4e99" title "short", \
     long skip 2 using 2:($3 == 4 ? $6 : NaN) with steps lc rgb "#b03030" title "long"
unset multiplot
