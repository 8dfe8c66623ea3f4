.. Generated file: written by model/tuning_table.tcl from the runs of model/tuning.tcl
   that make tuning-table starts. Edit the generators, not this file. doc/datasheet.rst
   includes it under its heading Tuning table.

Run: ``make tuning-table: signoff sim signoff/kobclk_tuning.toml tuning_table --corner tt,ss_hot,ff_cold --at vdd=1.08,1.2,1.32 --at temp=-40,27,105 -j 8 --out build/tuning`` on 2026-12-24 23:22 UTC, revision 940a285,
with the tuned stages extracted from the layout and the other blocks as schematics. The
specification's corners tt, ss_hot and ff_cold give the processes tt, ss (with the kit's
worst-case passives) and ff (with its best case), and --at sets supply and temperature at
each. Peak frequencies and gains
are the Verilog-A model's (the datasheet's section Tuning table), from parameters taken at each code
from the repeater's operating point and lone copies of its devices; the gain is that of
the chain from the source's pins to the CML output with the next repeater as load. The
best code has the highest gain at 1.25 GHz, as the tuning bench picks it.

Best code at each point
~~~~~~~~~~~~~~~~~~~~~~~

======= ========== ========= ========= ============== ===================== ================= ==================
Process Supply (V) Temp. (C) Best code Its peak (GHz) Gain at 1.25 GHz (dB) Code 0 peak (GHz) Code 15 peak (GHz)
======= ========== ========= ========= ============== ===================== ================= ==================
tt      1.08       -40       6         1.215          12.66                 0.468             1.733
tt      1.08       27        5         1.153          13.40                 0.486             1.751
tt      1.08       105       5         1.194          13.12                 0.518             1.796
tt      1.2        -40       4         1.169          13.73                 0.530             1.903
tt      1.2        27        4         1.183          14.42                 0.546             1.912
tt      1.2        105       4         1.216          14.07                 0.576             1.945
tt      1.32       -40       3         1.167          14.64                 0.590             2.057
tt      1.32       27        3         1.176          15.25                 0.605             2.059
tt      1.32       105       3         1.204          14.91                 0.632             2.082
ss      1.08       -40       8         1.181          13.50                 0.396             1.522
ss      1.08       27        8         1.194          14.27                 0.411             1.534
ss      1.08       105       7         1.170          13.94                 0.438             1.573
ss      1.2        -40       6         1.187          14.70                 0.453             1.687
ss      1.2        27        6         1.194          15.35                 0.466             1.690
ss      1.2        105       6         1.222          14.94                 0.492             1.718
ss      1.32       -40       5         1.227          15.68                 0.509             1.837
ss      1.32       27        5         1.228          16.23                 0.520             1.832
ss      1.32       105       4         1.159          15.79                 0.545             1.851
ff      1.08       -40       4         1.215          12.78                 0.555             1.988
ff      1.08       27        4         1.241          13.31                 0.577             2.017
ff      1.08       105       3         1.173          12.79                 0.616             2.075
ff      1.2        -40       3         1.222          13.74                 0.622             2.163
ff      1.2        27        3         1.242          14.22                 0.642             2.184
ff      1.2        105       2         1.136          13.71                 0.679             2.231
ff      1.32       -40       2         1.177          14.57                 0.686             2.324
ff      1.32       27        2         1.194          15.05                 0.705             2.337
ff      1.32       105       2         1.230          14.54                 0.739             2.373
======= ========== ========= ========= ============== ===================== ================= ==================

Peak frequency (GHz) at each code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======= ==== === ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== =====
Process V    C   0     1     2     3     4     5     6     7     8     9     10    11    12    13    14    15
======= ==== === ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== =====
tt      1.08 -40 0.468 0.673 0.821 0.942 1.044 1.134 1.215 1.288 1.356 1.420 1.479 1.535 1.588 1.638 1.687 1.733
tt      1.08 27  0.486 0.693 0.842 0.961 1.063 1.153 1.233 1.307 1.374 1.437 1.497 1.552 1.606 1.656 1.705 1.751
tt      1.08 105 0.518 0.730 0.880 1.001 1.104 1.194 1.274 1.348 1.416 1.480 1.539 1.596 1.649 1.700 1.749 1.796
tt      1.2  -40 0.530 0.762 0.927 1.058 1.169 1.266 1.353 1.432 1.504 1.571 1.634 1.694 1.750 1.803 1.854 1.903
tt      1.2  27  0.546 0.778 0.942 1.073 1.183 1.279 1.365 1.443 1.514 1.581 1.644 1.703 1.759 1.812 1.863 1.912
tt      1.2  105 0.576 0.811 0.976 1.106 1.216 1.312 1.397 1.475 1.547 1.614 1.677 1.736 1.792 1.845 1.896 1.945
tt      1.32 -40 0.590 0.846 1.025 1.167 1.286 1.389 1.481 1.564 1.640 1.711 1.777 1.839 1.897 1.953 2.006 2.057
tt      1.32 27  0.605 0.859 1.036 1.176 1.294 1.395 1.486 1.568 1.644 1.714 1.779 1.841 1.899 1.955 2.008 2.059
tt      1.32 105 0.632 0.889 1.065 1.204 1.320 1.421 1.511 1.593 1.668 1.737 1.803 1.864 1.922 1.978 2.031 2.082
ss      1.08 -40 0.396 0.573 0.703 0.809 0.900 0.981 1.054 1.120 1.181 1.238 1.292 1.343 1.391 1.436 1.480 1.522
ss      1.08 27  0.411 0.589 0.719 0.825 0.915 0.995 1.067 1.133 1.194 1.250 1.304 1.354 1.402 1.448 1.492 1.534
ss      1.08 105 0.438 0.621 0.753 0.860 0.951 1.032 1.104 1.170 1.231 1.288 1.342 1.392 1.441 1.486 1.530 1.573
ss      1.2  -40 0.453 0.656 0.803 0.921 1.021 1.109 1.187 1.259 1.324 1.385 1.443 1.497 1.548 1.596 1.643 1.687
ss      1.2  27  0.466 0.669 0.814 0.931 1.030 1.116 1.194 1.264 1.329 1.390 1.447 1.500 1.551 1.599 1.645 1.690
ss      1.2  105 0.492 0.698 0.844 0.960 1.059 1.145 1.222 1.293 1.358 1.418 1.475 1.528 1.579 1.628 1.674 1.718
ss      1.32 -40 0.509 0.736 0.897 1.025 1.133 1.227 1.310 1.386 1.456 1.520 1.581 1.637 1.691 1.742 1.791 1.837
ss      1.32 27  0.520 0.746 0.904 1.030 1.136 1.228 1.311 1.386 1.454 1.518 1.578 1.634 1.687 1.738 1.786 1.832
ss      1.32 105 0.545 0.771 0.929 1.054 1.159 1.251 1.332 1.406 1.475 1.538 1.597 1.653 1.706 1.756 1.805 1.851
ff      1.08 -40 0.555 0.792 0.963 1.099 1.215 1.317 1.407 1.490 1.566 1.637 1.704 1.766 1.825 1.882 1.936 1.988
ff      1.08 27  0.577 0.817 0.988 1.125 1.241 1.342 1.433 1.516 1.592 1.664 1.730 1.793 1.853 1.910 1.965 2.017
ff      1.08 105 0.616 0.862 1.035 1.173 1.290 1.392 1.484 1.568 1.645 1.717 1.784 1.848 1.909 1.966 2.022 2.075
ff      1.2  -40 0.622 0.887 1.073 1.222 1.346 1.454 1.551 1.639 1.720 1.794 1.864 1.930 1.993 2.052 2.109 2.163
ff      1.2  27  0.642 0.908 1.094 1.242 1.366 1.474 1.570 1.658 1.738 1.813 1.883 1.950 2.012 2.072 2.129 2.184
ff      1.2  105 0.679 0.949 1.136 1.283 1.407 1.516 1.612 1.700 1.781 1.857 1.927 1.994 2.057 2.118 2.175 2.231
ff      1.32 -40 0.686 0.976 1.177 1.335 1.468 1.582 1.684 1.776 1.861 1.939 2.012 2.081 2.146 2.208 2.267 2.324
ff      1.32 27  0.705 0.994 1.194 1.351 1.482 1.596 1.697 1.789 1.873 1.951 2.024 2.093 2.159 2.221 2.280 2.337
ff      1.32 105 0.739 1.031 1.230 1.386 1.517 1.630 1.731 1.823 1.907 1.986 2.059 2.128 2.194 2.256 2.316 2.373
======= ==== === ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== =====

Gain at 1.25 GHz (dB) at each code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======= ==== === ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ====
Process V    C   0    1    2    3    4    5    6    7    8    9    10   11   12   13   14   15
======= ==== === ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ====
tt      1.08 -40 7.3  8.8  10.1 11.3 12.1 12.6 12.7 12.3 11.7 10.8 9.8  8.7  7.5  6.4  5.4  4.3
tt      1.08 27  8.7  10.2 11.4 12.4 13.1 13.4 13.4 13.0 12.4 11.6 10.6 9.6  8.6  7.5  6.5  5.6
tt      1.08 105 9.4  10.7 11.8 12.5 13.0 13.1 12.9 12.5 11.8 10.9 10.0 9.1  8.1  7.2  6.2  5.3
tt      1.2  -40 8.8  10.7 12.2 13.3 13.7 13.6 12.8 11.7 10.4 9.1  7.7  6.4  5.1  4.0  2.9  1.8
tt      1.2  27  10.1 11.8 13.2 14.1 14.4 14.2 13.5 12.5 11.4 10.1 8.9  7.7  6.5  5.4  4.3  3.3
tt      1.2  105 10.7 12.2 13.3 14.0 14.1 13.7 13.0 12.0 10.9 9.8  8.6  7.5  6.5  5.4  4.4  3.5
tt      1.32 -40 10.1 12.3 13.9 14.6 14.4 13.3 11.8 10.2 8.6  7.0  5.5  4.2  2.9  1.8  0.7  -0.3
tt      1.32 27  11.3 13.3 14.7 15.3 15.0 14.0 12.7 11.3 9.8  8.3  7.0  5.7  4.5  3.4  2.3  1.4
tt      1.32 105 11.8 13.6 14.6 14.9 14.5 13.6 12.4 11.0 9.7  8.4  7.1  5.9  4.8  3.8  2.8  1.9
ss      1.08 -40 6.5  7.8  9.0  10.1 11.2 12.1 12.8 13.3 13.5 13.4 13.1 12.5 11.7 10.8 9.9  8.9
ss      1.08 27  8.0  9.2  10.4 11.4 12.3 13.1 13.7 14.1 14.3 14.2 13.8 13.3 12.6 11.7 10.9 10.0
ss      1.08 105 8.8  10.0 11.1 12.0 12.8 13.4 13.8 13.9 13.9 13.6 13.2 12.6 11.9 11.1 10.3 9.5
ss      1.2  -40 8.1  9.7  11.2 12.6 13.7 14.4 14.7 14.5 13.9 13.0 11.9 10.8 9.6  8.4  7.2  6.1
ss      1.2  27  9.4  11.0 12.4 13.6 14.5 15.1 15.3 15.2 14.7 13.9 12.9 11.9 10.8 9.7  8.6  7.6
ss      1.2  105 10.1 11.6 12.8 13.8 14.5 14.9 14.9 14.6 14.1 13.3 12.4 11.5 10.5 9.5  8.5  7.6
ss      1.32 -40 9.5  11.5 13.3 14.7 15.5 15.7 15.1 14.1 12.7 11.3 9.8  8.4  7.1  5.9  4.7  3.6
ss      1.32 27  10.7 12.6 14.2 15.4 16.1 16.2 15.8 14.9 13.7 12.4 11.1 9.9  8.6  7.5  6.4  5.3
ss      1.32 105 11.3 13.0 14.4 15.3 15.8 15.7 15.2 14.4 13.3 12.2 11.0 9.9  8.7  7.7  6.7  5.7
ff      1.08 -40 8.7  10.5 11.8 12.6 12.8 12.4 11.5 10.3 9.0  7.6  6.3  5.0  3.8  2.7  1.6  0.6
ff      1.08 27  9.9  11.5 12.7 13.3 13.3 12.8 12.0 10.8 9.6  8.3  7.1  5.9  4.8  3.7  2.6  1.7
ff      1.08 105 10.2 11.6 12.5 12.8 12.6 11.9 11.0 9.9  8.7  7.5  6.4  5.3  4.2  3.2  2.2  1.3
ff      1.2  -40 10.2 12.2 13.4 13.7 13.1 11.9 10.3 8.6  7.0  5.5  4.1  2.8  1.6  0.4  -0.6 -1.6
ff      1.2  27  11.2 13.1 14.1 14.2 13.6 12.4 10.9 9.4  7.9  6.5  5.2  3.9  2.8  1.7  0.6  -0.3
ff      1.2  105 11.5 13.0 13.7 13.6 12.8 11.6 10.2 8.8  7.4  6.1  4.9  3.7  2.6  1.6  0.6  -0.3
ff      1.32 -40 11.4 13.7 14.6 14.1 12.5 10.6 8.7  6.8  5.1  3.5  2.1  0.8  -0.4 -1.5 -2.5 -3.5
ff      1.32 27  12.4 14.4 15.0 14.5 13.1 11.3 9.5  7.8  6.2  4.8  3.4  2.1  1.0  -0.1 -1.1 -2.0
ff      1.32 105 12.6 14.2 14.5 13.8 12.4 10.8 9.2  7.6  6.1  4.7  3.4  2.3  1.1  0.1  -0.8 -1.8
======= ==== === ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ====

Model against the transistor chain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the points below the same run also swept the transistor chain over the 16 codes.
Errors are the model's less the transistors'.

======= === == ================ ====================== ====================== ======= ============================ =======
Process V   C  Best code, model Best code, transistors Largest peak error (%) At code Largest gain difference (dB) At code
======= === == ================ ====================== ====================== ======= ============================ =======
tt      1.2 27 4                4                      -2.6                   15      +1.29                        10
ss      1.2 27 6                5                      -2.4                   15      +1.44                        12
ff      1.2 27 3                2                      -2.7                   15      +1.16                        8
======= === == ================ ====================== ====================== ======= ============================ =======

Time
~~~~

Wall-clock seconds of the ngspice runs, one thread each, measured in this run while the
grid's points ran side by side on 8 cores.

=============================================== ====== ======= ===============
What                                            Points Seconds Seconds a point
=============================================== ====== ======= ===============
model: operating point and lone copies          27     464.0   17.18
model: AC sweeps of the 16 codes                27     9.3     0.34
model: both                                     27     473.2   17.53
transistor chain: operating point and AC sweeps 3      40.3    13.43
=============================================== ====== ======= ===============

The model's sweeps are 39 times as fast as the transistor chain's operating point
and sweeps (0.34 against 13.43 s a point). With the operating point and the lone
copies that give its values at each code, the model takes 1.31 times the transistor
chain's time (17.53 against 13.43 s a point).
