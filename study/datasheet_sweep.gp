# Output curve plot of the datasheet

set terminal pngcairo size 640,400 font "sans,10" noenhanced
set output output_file
set xlabel "Load current (nA)"
set ylabel "VPP (V)"
set grid
set title "Made by make datasheet from the ".note font ",8"
set key top right

# Mark the 100 nA load and the 1.6 V limit
set arrow from 100, graph 0 to 100, graph 1 nohead dashtype 2
set arrow from graph 0, first 1.6 to graph 1, first 1.6 nohead dashtype 2

plot for [i = 1:words(titles)] data index (i - 1) using 2:1 with linespoints pointtype 7 pointsize 0.6 \
    title word(titles, i)
