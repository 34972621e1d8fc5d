# Mismatch histogram of the datasheet

set terminal pngcairo size 640,400 font "sans,10" noenhanced
set output output_file
set style fill solid 0.5
set boxwidth 0.9 relative
set ylabel "Samples"
set grid ytics

# Draw one panel for each corner
set multiplot layout 1, words(files) title "Made by make datasheet from the ".note font ",8"
do for [i = 1:words(files)] {
    set title word(titles, i)
    set xlabel "Margin over 100 nA at 1.5 V (nA)"
    plot word(files, i) using 1 bins = 20 with boxes notitle
}
unset multiplot
