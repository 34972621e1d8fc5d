# Start-up plot of the datasheet

set terminal pngcairo size 640,400 font "sans,10" noenhanced
set output output_file
set xlabel "Time (us)"
set ylabel "VPP (V)"
set grid
set title "Made by make datasheet from the ".note font ",8"
set key bottom right
set yrange [0:*]

# Mark the 1.5 V of the start-up time
set arrow from graph 0, first 1.5 to graph 1, first 1.5 nohead dashtype 2

plot for [i = 1:words(files)] word(files, i) using ($1 * 1e6):2 with lines title word(titles, i)
