# Edge shift per mV of supply ripple, kobclk beside the reference inverters
set terminal pngcairo size 640,400 font "sans,9"
set output output
set title title."\n".run noenhanced
set logscale x
set xrange [10:500]
set xtics (10, 20, 50, 100, 200, 300, 500)
set xlabel "Ripple frequency (MHz)"
set ylabel "Edge shift (ps/mV)"
set yrange [0:*]
set grid
set key top left
plot data using 1:2 with linespoints pt 7 lw 1.5 lc "#d03020" title "kobclk, 10 mV sine", \
     data using 1:3 with linespoints pt 5 lw 1.5 lc "#2040c0" title "Four inverters, 10 mV sine", \
     step_kobclk with lines dashtype 2 lc "#d03020" title "kobclk, 20 mV step", \
     step_ref with lines dashtype 2 lc "#2040c0" title "Four inverters, 20 mV step"
