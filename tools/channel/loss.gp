set terminal pngcairo size 700,450 font ",10"
set output out
set xlabel "frequency (GHz)"
set ylabel "S21 (dB)"
set xrange [0:20]
set yrange [-35:1]
set grid
set key bottom left

db(re, im) = 20 * log10(sqrt(re**2 + im**2))
spice(route) = sprintf("%s/%s-ac/s21.txt", run, route)
analytic(route) = sprintf("%s/%s-analytic.txt", run, route)

# row 159 of the sweep is 8 GHz
stats spice("short") every ::159::159 using (db($2, $3)) skip 1 name "short" nooutput
stats spice("long") every ::159::159 using (db($2, $3)) skip 1 name "long" nooutput

set arrow from 8, graph 0 to 8, graph 1 nohead dashtype 2 lc "gray40"
set label "8 GHz" at 8.2, graph 0.96 tc "gray40"
set label sprintf("%.2f dB", short_max) at 8.3, short_max + 1.2
set label sprintf("%.2f dB", long_max) at 8.3, long_max + 1.2

plot spice("short") skip 1 using ($1 / 1e9):(db($2, $3)) with lines lw 2 lc "royalblue" title "short, ngspice ac", \
     analytic("short") skip 1 every 8 using 1:(-$2) with points pt 6 ps 0.8 lc "navy" title "short, analytic", \
     spice("long") skip 1 using ($1 / 1e9):(db($2, $3)) with lines lw 2 lc "orange-red" title "long, ngspice ac", \
     analytic("long") skip 1 every 8 using 1:(-$2) with points pt 6 ps 0.8 lc "dark-red" title "long, analytic", \
     "+" using (8):(short_max) every ::0::0 with points pt 7 ps 1.2 lc "black" notitle, \
     "+" using (8):(long_max) every ::0::0 with points pt 7 ps 1.2 lc "black" notitle
