# spectrum of the model's 4096-point record at tt, from the sign-off run
# usage: gnuplot -e "data='build/plots/spectrum.dat'" doc/plots/model_spectrum.gp > doc/plots/model_spectrum.png
set terminal pngcairo size 720,400 font ",10"
set xlabel "frequency (MHz)"
set ylabel "dB below the fundamental"
set xrange [0:25]
set yrange [-160:5]
set grid
plot data using 1:2 with lines lw 1 notitle
