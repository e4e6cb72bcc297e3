# ------------------------------------------------------------------------------
# longwake.gp: frequency and slow bias nodes after READY
# ------------------------------------------------------------------------------
# gnuplot -e "data='...'; out='...'; run='...'" scripts/plots/longwake.gp
# Columns of data: time after EN (us), frequency less the settled one (MHz),
# VBF, GN1, VG, CFN and TG against their sources and VCTRL against its own (mV)

set terminal pngcairo size 760,520 font "sans,10" noenhanced
set output out

set multiplot layout 2,1 title "After READY (".run.")"
set xrange [0:*]
set grid
set lmargin 10
set key outside right top

# ---- frequency ----
set ylabel "f - f settled (MHz)"
set yrange [-3:3]
set format x ""
set arrow from graph 0, first  2 to graph 1, first  2 nohead dashtype 2 lc rgb "#c00000"
set arrow from graph 0, first -2 to graph 1, first -2 nohead dashtype 2 lc rgb "#c00000"
plot data using 1:2 with linespoints lw 1.5 pt 7 ps 0.6 lc rgb "#4472c4" title "frequency"

# ---- nodes ----
unset arrow
set format x "%g"
set xlabel "time after EN (us)"
set ylabel "node less source (mV)"
set yrange [*:*]
plot data using 1:3 with linespoints pt 7 ps 0.5 lc rgb "#404040" title "VBF - VBN", \
     ''   using 1:5 with linespoints pt 7 ps 0.5 lc rgb "#70ad47" title "VG - VB", \
     ''   using 1:6 with linespoints pt 7 ps 0.5 lc rgb "#ed7d31" title "CFN - NBIAS", \
     ''   using 1:8 with linespoints pt 7 ps 0.5 lc rgb "#7030a0" title "VCTRL - source"

unset multiplot
