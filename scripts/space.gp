# The performance space at tt from doc/data/space.csv (make space):
#   gnuplot scripts/space.gp
set datafile separator ","
set datafile commentschars "#"
set terminal pngcairo noenhanced size 960,420 font "sans,10"
set output "doc/plot_space.png"
set grid
set palette defined (0 "#1f5fbf", 1 "#1f9f3f", 2 "#cf7f00", 3 "#bf1f1f")
set cblabel "DSB NF estimate (dB)"
set xlabel "Conversion gain (dB)"

# USABLE WORDS AT TT
# Columns: 1 corner, 3 SEL_LIN, 5 gain, 6 NF, 7 IIP3, 14 power, 23 usable
usable(sel) = strcol(1) eq "tt" && $23 == 1 && $3 == sel

set multiplot layout 1,2
set title "IIP3 against conversion gain"
set key at graph 0.97, graph 0.8 right font ",9"
set xrange [-6:16]
set yrange [-10:12]
set ylabel "IIP3 (dBm)"
set object 1 rect from -1.2,-7 to 15,11 fs empty border lc rgb "#808080" dt 2
set label 1 "ranges of the paper, Table 2" at -1.0,10.2 font ",8" tc rgb "#606060"
plot "doc/data/space.csv" every ::1 using 5:(usable(0) ? $7 : NaN):6 \
        with points pt 7 ps 0.8 lc palette title "SEL_LIN = 0", \
     "" every ::1 using 5:(usable(1) ? $7 : NaN):6 \
        with points pt 9 ps 0.9 lc palette title "SEL_LIN = 1"
unset object 1
unset label 1
set title "Supply power with the LO running"
set key at graph 0.45, graph 0.97 center top font ",9"
set xrange [-6:10]
set yrange [7:9]
set ylabel "Supply power (mW)"
plot "doc/data/space.csv" every ::1 using 5:(usable(0) ? $14 : NaN):6 \
        with points pt 7 ps 0.8 lc palette title "SEL_LIN = 0", \
     "" every ::1 using 5:(usable(1) ? $14 : NaN):6 \
        with points pt 9 ps 0.9 lc palette title "SEL_LIN = 1"
unset multiplot
