# Input and restored output over the last few cycles
set terminal pngcairo size 640,400 font "sans,9"
set output output
set title title."\n".run noenhanced
set xrange [start:stop]
set xlabel "Time (ns)"
set ylabel "Differential voltage (mV)"
set grid
set yrange [-1.5 * top:1.5 * top]
set key top right opaque
plot data skip 1 using ($1 * 1e9):($3 * 1e3) with lines lw 1.5 lc "#d03020" title "Output (outp - outn)", \
     data skip 1 using ($1 * 1e9):($2 * 1e3) with lines lw 1.5 lc "#2040c0" title "Input (sp - sn)"
