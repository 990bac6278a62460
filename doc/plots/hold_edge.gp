# sampling edge of the hold bench at tt, from the run folder of `signoff sim ... hold --corner tt`
# usage: gnuplot -e "data='.../hold.dat'" doc/plots/hold_edge.gp > doc/plots/hold_edge.png
set terminal pngcairo size 720,520 font ",10"
set datafile commentschars "t"
set multiplot layout 2,1
set lmargin 10
set xrange [90.4:91.4]
set grid

set ylabel "V"
set key center right
plot data using ($1*1e9):9 with lines lw 2 title "g\\_main (p)", \
     "" using ($1*1e9):11 with lines lw 2 title "g\\_dummy (p)"

set xlabel "time (ns)"
set ylabel "mV"
plot data using ($1*1e9):(($5-$6-($3-$4))*1e3) with lines lw 2 title "held differential less input"
unset multiplot
