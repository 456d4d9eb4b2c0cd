# gnuplot -e "data='bathtub.dat'; out='bathtub.png'; heading='bathtub, ss'; width=0.6; width15=0.55" model/bathtub.gp
# data: phase_ui and log10_ber a row, as tx_model bathtub prints them, floored at -40
if (!exists("data") || !exists("out") || !exists("width") || !exists("width15")) {
    print "bathtub.gp: set data, out, width and width15 with -e"
    exit status 1
}
if (!exists("heading")) heading = ""

stats data using 1:2 nooutput
if (STATS_records < 3) {
    print "bathtub.gp: fewer than three phases in ".data
    exit status 1
}
lowest = STATS_min_y
lowest_phase = STATS_pos_min_y

# the estimate is floored at 1e-40, where the axis stops
bottom = lowest <= -40 ? -40 : floor(lowest) - 1

set terminal pngcairo size 700,450 font ",10"
set output out
set title heading noenhanced
set xlabel "sampling phase from the slicer's phase (UI)"
set ylabel "log10 of the estimated error rate"
set grid lc rgb "#d0d0d0"
set key off
set xrange [-0.5:0.5]
set yrange [bottom:0]
set arrow 1 from -0.5, -12 to 0.5, -12 nohead dt 2 lc rgb "#b03030"
set label 1 sprintf("%.3f UI below 1e-12", width) at 0, -12 center offset 0, 0.8 tc rgb "#b03030"
if (bottom <= -15) {
    set arrow 2 from -0.5, -15 to 0.5, -15 nohead dt 3 lc rgb "#b06030"
    set label 2 sprintf("%.3f UI below 1e-15", width15) at 0, -15 center offset 0, -0.8 tc rgb "#b06030"
}
if (lowest <= -40) {
    set label 3 "floored at 1e-40" at 0, bottom center offset 0, 1
}
plot data using 1:2 with linespoints pt 7 ps 0.4 lw 1.5 lc rgb "#1f4e99"
