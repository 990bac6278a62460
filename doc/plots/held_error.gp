# static held error of the model at each corner, from `make records`
# usage: gnuplot -e "folder='build/records'" doc/plots/held_error.gp > doc/plots/held_error.png
set terminal pngcairo size 720,400 font ",10"
set xlabel "differential input (V)"
set ylabel "held error (mV)"
set key top left noenhanced
set grid
plot for [corner in "tt ss_hot ss_cold ff_cold"] folder."/".corner."/static_errors.txt" \
     using 1:($2*1e3) with lines lw 2 title corner
