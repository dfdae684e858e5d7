# Datasheet plots from the recorded tables in doc/data:
#   gnuplot scripts/datasheet.gp
set datafile separator ","
set datafile commentschars "#"
corners = "tt ss_cold ss_hot ff_cold ff_hot"
colors = "#000000 #1f5fbf #bf1f1f #1f9f3f #cf7f00"
set grid
set key top left font ",9"
# CFIX and the switching loss from the trim package, which the benches use
constants = system("echo 'lappend auto_path tcl; package require sukhet::trim; puts \"$sukhet::trim::cfix_db $sukhet::measure::switching_loss_db\"' | tclsh")
if (words(constants) != 2) { print "datasheet.gp: no CFIX from the trim package"; exit status 1 }
cfix = real(word(constants, 1))
switching = real(word(constants, 2))

# CONVERSION GAIN OVER THE CODES
set terminal pngcairo noenhanced size 900,380 font "sans,10"
set output "doc/plot_codes.png"
set multiplot layout 1,2
set xlabel "Tail code"
set xrange [-0.3:7.3]
set xtics 1
set ylabel "Conversion gain (dB)"
set title "Gain setting"
plot for [i=1:5] "doc/data/sweep.csv" every ::1 using 2:(strcol(1) eq word(corners, i) ? $3 : NaN) \
        with linespoints lc rgb word(colors, i) pt 7 ps 0.6 title word(corners, i), \
     for [i=1:5] "doc/data/model_codes.csv" every ::1 \
        using 3:(strcol(1) eq word(corners, i) && strcol(2) eq "gain" ? $4 : NaN) \
        with lines dt 2 lc rgb word(colors, i) notitle
set title "Linearity setting"
set key bottom right
plot for [i=1:5] "doc/data/sweep.csv" every ::1 using 2:(strcol(1) eq word(corners, i) ? $4 : NaN) \
        with linespoints lc rgb word(colors, i) pt 7 ps 0.6 title word(corners, i), \
     for [i=1:5] "doc/data/model_codes.csv" every ::1 \
        using 3:(strcol(1) eq word(corners, i) && strcol(2) eq "linearity" ? $4 : NaN) \
        with lines dt 2 lc rgb word(colors, i) notitle
unset multiplot

# TEST-MODE PREDICTION AGAINST CONVERSION GAIN
set terminal pngcairo noenhanced size 480,420 font "sans,10"
set output "doc/plot_prediction.png"
set title "Prediction against conversion gain, gain setting"
set xlabel "Conversion gain (dB)"
set ylabel sprintf("Test-mode gain - %.2f dB - CFIX (dB)", switching)
set xrange [4:10]
set yrange [4:10]
set xtics 1
set key top left
plot x with lines lc rgb "#808080" title "equal", \
     x + 0.5 with lines dt 3 lc rgb "#808080" title "+/- 0.5 dB", \
     x - 0.5 with lines dt 3 lc rgb "#808080" notitle, \
     for [i=1:5] "doc/data/sweep.csv" every ::1 \
        using (strcol(1) eq word(corners, i) ? $3 : NaN):($5 - switching - cfix) \
        with points lc rgb word(colors, i) pt 7 ps 0.8 title word(corners, i)

# TWO-TONE SPECTRUM
set terminal pngcairo noenhanced size 640,360 font "sans,10"
set output "doc/plot_spectrum.png"
set title "Two tones of -20 dBm at 900 and 905 MHz, linearity setting, tt (model)"
set xlabel "IF frequency (MHz)"
set ylabel "Differential IF amplitude (dBV)"
set xrange [0:120]
set yrange [-140:0]
set xtics 10
unset key
plot "doc/data/model_spectrum.csv" every ::1 using 1:(-140):(0):($2 + 140) with vectors nohead lc rgb "#1f5fbf"

# CONVERSION GAIN AGAINST LO DRIVE
set terminal pngcairo noenhanced size 560,380 font "sans,10"
set output "doc/plot_lo_drive.png"
set title "Conversion gain against LO drive, gain setting, code 3"
set xlabel "LO EMF per side, relative to 0.4 V peak (dB)"
set ylabel "Conversion gain (dB)"
set xrange [-9.5:3.5]
set autoscale y
set xtics 3
set key bottom right
plot "doc/data/lo_drive.csv" every ::1 using 3:(strcol(1) eq "tt" ? $5 : NaN) \
        with linespoints lc rgb "#000000" pt 7 ps 0.6 title "tt", \
     "doc/data/lo_drive.csv" every ::1 using 3:(strcol(1) ne "tt" && $2 == 1 ? $5 : NaN) \
        with linespoints lc rgb "#bf1f1f" pt 7 ps 0.6 title "worst corner"

# IMAGE REJECTION OF THE I/Q PAIR
set terminal pngcairo noenhanced size 640,380 font "sans,10"
set output "doc/plot_iq.png"
set title "I/Q pair image rejection, gain setting, trimmed code"
set xlabel ""
set ylabel "Image rejection (dB)"
set xrange [-0.5:5.5]
set yrange [20:110]
set xtics ("tt" 0, "ss_cold" 1, "ss_hot" 2, "ff_cold" 3, "ff_hot" 4, "tt, 30 samples" 5)
set ytics 10
set key left center
plot 40 with lines dt 3 lc rgb "#808080" title "every corner, at least 40 dB", \
     25 with lines dt 2 lc rgb "#808080" title "every mismatch sample, at least 25 dB", \
     "doc/data/iq_corners.csv" every ::1 using 0:2 with points lc rgb "#1f5fbf" pt 7 ps 1.0 title "corners", \
     "doc/data/iq_mismatch.csv" every ::1 using (5 + 0.3 * (($1 - 15.5) / 15.0)):3 \
        with points lc rgb "#bf1f1f" pt 6 ps 0.7 title "mismatch samples at tt"
