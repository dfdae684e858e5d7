# Image rejection and phase error of the I/Q pair against LO2 duty, from
# doc/data/lo2_drive.csv:
#   gnuplot scripts/lo2_drive.gp
set datafile separator ","
set datafile commentschars "#"
set terminal pngcairo noenhanced size 560,400 font "sans,10"
set output "doc/plot_lo2_drive.png"
set grid
set key top right font ",9"
set xlabel "LO2 duty at the pins (%)"
set ylabel "Image rejection (dB)"
set y2label "Departure from -90 degrees (deg)"
set ytics nomirror
set y2tics
set yrange [0:*]
plot "doc/data/lo2_drive.csv" every ::1 using 2:($3 == 0 ? $9 : NaN) \
        with linespoints lc rgb "#000000" pt 7 ps 0.6 title "image rejection, nominal drive", \
     "doc/data/lo2_drive.csv" every ::1 using 2:($3 == 0 ? $7 : NaN) axes x1y2 \
        with linespoints lc rgb "#1f5fbf" pt 5 ps 0.5 dt 2 title "phase departure", \
     40 with lines lc rgb "#bf1f1f" dt 3 title "40 dB", \
     30 with lines lc rgb "#cf7f00" dt 3 title "30 dB"
