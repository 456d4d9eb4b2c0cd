# gnuplot -e "data='bathtub.dat'; out='bathtub.png'; heading='bathtub, ss'; width=0.6" model/bathtub.gp
# data: phase_ui and log10_ber a row, as tx_model bathtub prints them
if (!exists("data") || !exists("out") || !exists("width")) {
    print "bathtub.gp: set data, out and width with -e"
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

# a deep eye would squeeze the walls into the top of the plot, so the axis stops at 1e-40
bottom = lowest < -40 ? -40 : floor(lowest) - 1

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
if (lowest < bottom) {
    set label 2 sprintf("lowest estimate 1e%.0f at %.3f UI", lowest, lowest_phase) at 0, bottom center offset 0, 1
}
plot data using 1:2 with linespoints pt 7 ps 0.4 lw 1.5 lc rgb "#1f4e99"
