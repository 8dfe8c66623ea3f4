# Peak frequency against code at the four corners
set terminal pngcairo size 640,400 font "sans,9"
set output output
set title title."\n".run noenhanced
set xrange [-0.5:15.5]
set xtics 0, 1, 15
set xlabel "Code"
set ylabel "Peak frequency (GHz)"
set grid
set key top left noenhanced
set arrow from graph 0, first 1.25 to graph 1, first 1.25 nohead dashtype 2 lc "gray40"
plot for [column=2:5] data using 1:column with linespoints pt 7 ps 0.8 title columnheader(column)
