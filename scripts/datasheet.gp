set terminal pngcairo size 840,320 font "DejaVu Sans,8.5" linewidth 1.2
set encoding utf8
set grid lc rgb "#dddddd"
set key top left box opaque samplen 2 font ",8"

set style line 1 lc rgb "#1f4e9c" lw 1.6 pt 7 ps 0.5
set style line 2 lc rgb "#1f4e9c" lw 1.4 dt 2 pt 6 ps 0.5
set style line 3 lc rgb "#b8322a" lw 1.6 pt 7 ps 0.5
set style line 4 lc rgb "#b8322a" lw 1.4 dt 2 pt 6 ps 0.5
set style line 5 lc rgb "#2a7a3a" lw 1.4
set style line 6 lc rgb "#7a4a9c" lw 1.4
set style line 7 lc rgb "#444444" lw 1.2

# output power, gain and drain efficiency against input power, one figure a corner
# The grid is left off here to keep the figure under 60 kB.
unset grid
do for [corner in "tt ss_hot"] {
    set output out."/sweep_".corner.".png"
    run = (corner eq "tt") ? run_tt : run_ss_hot
    label = (corner eq "tt") ? "tt" : "ss\\_hot"
    dut = work."/sweep_".corner."_dut.dat"
    ref = work."/sweep_".corner."_ref.dat"
    set multiplot layout 1,3 title "Output power, gain and drain efficiency at ".label."\n{/:Italic ".run."}" font ",10"
    set xlabel "available input power (dBm)"

    set ylabel "output power (dBm)"
    plot dut using 1:2 with linespoints ls 1 title "Doherty", \
         ref using 1:2 with linespoints ls 2 title "aux off"

    set ylabel "power gain (dB)"
    set key bottom left
    plot dut using 1:3 with linespoints ls 1 title "Doherty", \
         ref using 1:3 with linespoints ls 2 title "aux off"

    set ylabel "drain efficiency (%)"
    set key top left
    plot dut using 1:4 with linespoints ls 1 title "Doherty", \
         ref using 1:4 with linespoints ls 2 title "aux off"
    unset multiplot
    unset output
}

set grid
set xlabel "output power (dBm)"

# efficiency split and the main's load: the device's plateau and the load
# modulation under the combiner's tilt
set terminal pngcairo size 840,360 font "DejaVu Sans,9" linewidth 1.2
set output out."/sweep_efficiency.png"
set multiplot layout 1,2 title "Efficiency and the main stage's load against output power\n{/:Italic ".run_sweep."}" font ",10"
set title "drain, device and passive efficiency" font ",9"
set ylabel "efficiency (%)"
set key top left
plot work."/sweep_tt_dut.dat" using 2:4 with linespoints ls 1 title "drain, tt", \
     work."/sweep_tt_dut.dat" using 2:7 with lines ls 5 title "device, tt", \
     work."/sweep_tt_dut.dat" using 2:8 with lines ls 6 title "passive, tt", \
     work."/sweep_ss_hot_dut.dat" using 2:4 with linespoints ls 3 title "drain, ss\\_hot", \
     work."/sweep_ss_hot_dut.dat" using 2:7 with lines ls 5 dt 2 title "device, ss\\_hot", \
     work."/sweep_ss_hot_dut.dat" using 2:8 with lines ls 6 dt 2 title "passive, ss\\_hot"
set title "main load, V^2/(2P)" font ",9"
set ylabel "main load, differential (ohm)"
set key bottom left
plot work."/sweep_tt_dut.dat" using 2:6 with linespoints ls 1 title "tt", \
     work."/sweep_tt_ref.dat" using 2:6 with linespoints ls 2 title "tt, aux off", \
     work."/sweep_ss_hot_dut.dat" using 2:6 with linespoints ls 3 title "ss\\_hot", \
     work."/sweep_ss_hot_ref.dat" using 2:6 with linespoints ls 4 title "ss\\_hot, aux off"
unset multiplot
unset output
unset title

set terminal pngcairo size 680,420 font "DejaVu Sans,9" linewidth 1.2
# phase against the lowest level
set output out."/sweep_ampm.png"
set title "AM-PM, output phase against the lowest input level\n{/:Italic ".run_sweep."}" font ",10"
set ylabel "phase change (degrees)"
set key bottom left
plot work."/sweep_tt_dut.dat" using 2:5 with linespoints ls 1 title "tt", \
     work."/sweep_ss_hot_dut.dat" using 2:5 with linespoints ls 3 title "ss\\_hot"
unset output

# wake-up and power-down
set terminal pngcairo size 800,520 font "DejaVu Sans,9" linewidth 1.2
set output out."/wake.png"
wake = work."/wake_tt.dat"
set multiplot layout 2,1 title "Wake-up and power-down at tt\n{/:Italic ".run_wake."}" font ",10"
unset title
set lmargin 12
set rmargin 3
set xrange [0:3500]
set xlabel ""
set format x ""
set ylabel "logic (offset 2 V a trace)"
set yrange [-0.3:8]
set ytics ("en" 0.9, "bias\\_en" 2.9, "drv\\_en" 4.9, "ready" 6.9)
set key off
plot wake using 1:2 with lines ls 7, \
     wake using 1:($3 + 2) with lines ls 5, \
     wake using 1:($4 + 4) with lines ls 6, \
     wake using 1:($5 + 6) with lines ls 1

set xlabel "time (ns)"
set format x "%g"
set ylabel "gate bias (V)"
set autoscale y
set ytics autofreq
set key top right width 1 spacing 1.2
plot wake using 1:6 with lines ls 1 title "vgm", \
     wake using 1:7 with lines ls 3 title "vga"
unset multiplot
unset output
