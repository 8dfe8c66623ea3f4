# Chain gain against frequency, one curve per code
set terminal pngcairo size 640,400 font "sans,9"
set output output
set title title."\n".run noenhanced
set logscale x
set xrange [0.2:8]
set xlabel "Frequency (GHz)"
set ylabel "Differential gain (dB)"
set grid
set arrow from 1.25, graph 0 to 1.25, graph 1 nohead dashtype 2 lc "gray40"
set label "1.25 GHz" at 1.3, graph 0.05 tc "gray40"
set palette defined (0 "#2040c0", 7.5 "#30a050", 15 "#d03020")
set cbrange [0:15]
set cbtics 0, 3, 15
set cblabel "Code"
plot for [code=0:15] sprintf("%s/ac_code%d.txt", folder, code) skip 1 \
    using ($1 / 1e9):2:(code) with lines lw 1.2 lc palette notitle
