# The datasheet's curves from a finished signoff run: tclsh scripts/datasheet_plots.tcl RUN EXTRA OUT
# RUN is make check's build/signoff/radar_rx, EXTRA the folder of make datasheet-runs, OUT the folder for the PNGs.
# Each PNG carries a comment naming the commit and the runs it was drawn from.

namespace eval plots {
    variable corners {tt ss_cold ss_hot ff_cold ff_hot}
}

# every "name = number" line of a run folder's logs, as a dict
proc plots::figures {folder} {
    set logs [glob -nocomplain -directory $folder *.log]
    if {![llength $logs]} {
        error "no logs in $folder"
    }
    set figures [dict create]
    foreach log $logs {
        set stream [open $log r]
        foreach line [split [read $stream] "\n"] {
            if {[regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]
                    && [string is double -strict $value]} {
                dict set figures $name $value
            }
        }
        close $stream
    }
    return $figures
}

proc plots::figure {figures name folder} {
    if {![dict exists $figures $name]} {
        error "no figure $name in $folder"
    }
    return [dict get $figures $name]
}

proc plots::run_folder {run bench corner} {
    set folder [file join $run spec $bench $corner]
    if {![file isdirectory $folder]} {
        error "no run of $bench at $corner in $run"
    }
    return $folder
}

# the square-law points of a run: amplitude in mV against vint above the zero frame in mV
proc plots::square_law_points {figures folder first_mv count prefix zero_name} {
    set zero [figure $figures $zero_name $folder]
    set points {}
    for {set index 1} {$index <= $count} {incr index} {
        set amplitude [expr {$first_mv * pow(10, ($index - 1) / 10.0)}]
        set vint [figure $figures [format %s_%02d_mv $prefix $index] $folder]
        lappend points [list $amplitude [expr {$vint - $zero}]]
    }
    return $points
}

proc plots::write_data {path blocks} {
    set stream [open $path w]
    foreach block $blocks {
        foreach row $block {
            puts $stream [join $row " "]
        }
        puts $stream "\n"
    }
    close $stream
}

proc plots::gnuplot {script} {
    if {[catch {exec gnuplot << $script} message]} {
        error "gnuplot: $message"
    }
}

proc plots::header {png title} {
    return "set terminal pngcairo size 720,440 font 'DejaVu Sans,10' noenhanced\nset output '$png'\nset title '$title'\nset grid\nset key below\n"
}

proc plots::square_law {run out work} {
    variable corners
    set blocks {}
    foreach corner $corners {
        set folder [run_folder $run squarelaw $corner]
        lappend blocks [square_law_points [figures $folder] $folder 3.0 11 vint zero_mv]
    }
    foreach corner $corners {
        set folder [run_folder $run model $corner]
        lappend blocks [square_law_points [figures $folder] $folder 0.75 17 model_vint model_zero_mv]
    }
    write_data $work/square_law.dat $blocks
    set script [header $out/square_law.png "Square law: vint - vint(zero frame) against echo amplitude"]
    append script "set logscale xy\nset xlabel 'echo amplitude at rf_in (mV peak)'\nset ylabel 'vint - vint(zero) (mV)'\n"
    append script "set xrange \[0.6:40\]\n"
    set parts {}
    foreach corner $corners {
        set index [lsearch $corners $corner]
        lappend parts "'$work/square_law.dat' index $index with linespoints pt 7 ps 0.6 lc $index title '$corner'"
    }
    foreach corner $corners {
        set index [lsearch $corners $corner]
        lappend parts "'$work/square_law.dat' index [expr {$index + [llength $corners]}] with lines dt 2 lc $index title '$corner model'"
    }
    append script "plot [join $parts {, }]\n"
    gnuplot $script
}

proc plots::frontend {run out work} {
    variable corners
    set parts_s11 {}
    set parts_gain {}
    foreach corner $corners {
        set index [lsearch $corners $corner]
        set table [file join [run_folder $run frontend $corner] frontend.txt]
        if {![file readable $table]} {
            error "no sweep at $table"
        }
        lappend parts_s11 "'$table' skip 1 using (\$1/1e9):2 with lines lc $index title '$corner'"
        lappend parts_gain "'$table' skip 1 using (\$1/1e9):3 with lines lc $index title '$corner'"
    }
    set script "set terminal pngcairo size 720,600 font 'DejaVu Sans,10' noenhanced\nset output '$out/frontend.png'\n"
    append script "set grid\nset key below\nset multiplot layout 2,1\n"
    append script "set title 'S11 of the LNA loaded by the core'\nset ylabel 'S11 (dB)'\nset xlabel 'frequency (GHz)'\n"
    append script "set arrow from 3.1,-9 to 4.8,-9 nohead lw 2 lc rgb 'red'\n"
    append script "plot [join $parts_s11 {, }]\nunset arrow\n"
    append script "set title 'Voltage gain, rf_in to the squarer input'\nset ylabel 'gain (dB)'\nset yrange \[10:18\]\n"
    append script "set arrow from 3.1,12 to 4.8,12 nohead lw 2 lc rgb 'red'\nset arrow from 3.1,17 to 4.8,17 nohead lw 2 lc rgb 'red'\n"
    append script "plot [join $parts_gain {, }]\nunset multiplot\n"
    gnuplot $script
}

# margin over the threshold, 15 mV above vrst, against amplitude
proc plots::margin {run out work} {
    variable corners
    set blocks {}
    foreach corner $corners {
        set folder [run_folder $run squarelaw $corner]
        set figures [figures $folder]
        set block {}
        for {set index 1} {$index <= 11} {incr index} {
            set amplitude [expr {3.0 * pow(10, ($index - 1) / 10.0)}]
            lappend block [list $amplitude [expr {[figure $figures [format vint_%02d_mv $index] $folder] - 15.0}]]
        }
        lappend blocks $block
    }
    write_data $work/margin.dat $blocks
    set script [header $out/margin.png "Margin of vint over the threshold against echo amplitude"]
    append script "set logscale x\nset xlabel 'echo amplitude at rf_in (mV peak)'\nset ylabel 'vint - vth before the strobe (mV)'\n"
    append script "set xrange \[2.5:35\]\nset yrange \[-20:100\]\nset arrow from 3,7.5 to 30,7.5 nohead lw 2 lc rgb 'red'\n"
    append script "set label '7.5 mV (3 sigma of the budgeted noise)' at 3.2,12 tc rgb 'red'\n"
    set parts {}
    foreach corner $corners {
        set index [lsearch $corners $corner]
        lappend parts "'$work/margin.dat' index $index with linespoints pt 7 ps 0.6 lc $index title '$corner'"
    }
    append script "plot [join $parts {, }]\n"
    gnuplot $script
}

proc plots::noise {run extra out work} {
    variable corners
    set stream [open $work/noise.dat w]
    foreach corner $corners {
        set folder [run_folder $run noise $corner]
        set figures [figures $folder]
        puts $stream [format "%s %.4f %.4f %.4f" $corner [expr {[figure $figures window_uv $folder] / 1e3}] \
            [expr {[figure $figures frozen_uv $folder] / 1e3}] [expr {[figure $figures vint_uv $folder] / 1e3}]]
    }
    close $stream

    set folder [run_folder $extra/noise noise_blocks tt]
    set figures [figures $folder]
    set stream [open $work/noise_blocks.dat w]
    foreach block {squarer integrator comparator bias} {
        puts $stream [format "%s %.4f %.4f" $block [expr {[figure $figures window_${block}_uv $folder] / 1e3}] \
            [expr {[figure $figures frozen_${block}_uv $folder] / 1e3}]]
    }
    close $stream

    set script "set terminal pngcairo size 720,640 font 'DejaVu Sans,10' noenhanced\nset output '$out/noise.png'\n"
    append script "set grid\nset key below\nset multiplot layout 2,1\n"
    append script "set style data histograms\nset style histogram clustered gap 1\nset style fill solid 0.7 border -1\n"
    append script "set title 'Integrated-output noise at each corner (estimate from .noise, extracted core)'\n"
    append script "set ylabel 'sigma at vint (mV)'\nset yrange \[0:*\]\n"
    append script "set arrow from graph 0, first 2.5 to graph 1, first 2.5 nohead lw 2 lc rgb 'red'\n"
    append script "plot '$work/noise.dat' using 2:xtic(1) title 'window', '' using 3 title 'frozen at the end of auto-zero', '' using 4 title 'both'\n"
    append script "unset arrow\nset title 'By block at tt (estimate from .noise, core leaves from their schematics)'\n"
    append script "plot '$work/noise_blocks.dat' using 2:xtic(1) title 'window', '' using 3 title 'frozen at the end of auto-zero'\n"
    append script "unset multiplot\n"
    gnuplot $script
}

proc plots::power {extra out work} {
    set folder [run_folder $extra/power power_blocks tt]
    set figures [figures $folder]
    set stream [open $work/power.dat w]
    foreach {block name} {LNA lna_mw core core_mw bias bias_mw "switch drivers" drivers_mw} {
        puts $stream [format "\"%s\" %.4f" $block [figure $figures $name $folder]]
    }
    close $stream
    set total [figure $figures total_mw $folder]
    set script [header $out/power.png [format "Supply power by block with the gate open, tt (%.2f mW in all)" $total]]
    append script "set style data histograms\nset style fill solid 0.7 border -1\nset ylabel 'power (mW)'\nset yrange \[0:*\]\nset key off\n"
    append script "plot '$work/power.dat' using 2:xtic(1)\n"
    gnuplot $script
}

# the layout picture on axes in micrometres
proc plots::layout {gds picture out} {
    if {![file readable $gds] || ![file readable $picture]} {
        error "no layout at $gds or no picture at $picture"
    }
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set box [exec $python -c "import klayout.db as db, sys
layout = db.Layout(); layout.read(sys.argv\[1\]); box = layout.top_cell().dbbox()
print(box.width(), box.height())" $gds]
    lassign $box width height
    set script "set terminal pngcairo size 900,340 font 'DejaVu Sans,10' noenhanced\nset output '$out/layout.png'\n"
    append script "set title 'rx_core as drawn: squarer, integrator, comparator (left to right)'\n"
    append script "set xlabel 'um'\nset ylabel 'um'\nset size ratio -1\nunset key\n"
    append script "set xrange \[0:$width\]\nset yrange \[0:$height\]\n"
    append script "plot '$picture' binary filetype=png dx=[expr {$width / 900.0}] dy=[expr {$width / 900.0}] with rgbimage\n"
    gnuplot $script
}

proc plots::stamp {png comment} {
    set stream [open $png rb]
    set data [read $stream]
    close $stream
    set body tEXtComment\x00$comment
    set chunk [binary format I [expr {[string length $body] - 4}]]$body[binary format I [zlib crc32 $body]]
    set data [string range $data 0 32]$chunk[string range $data 33 end]
    set stream [open $png wb]
    puts -nonewline $stream $data
    close $stream
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh scripts/datasheet_plots.tcl RUN EXTRA OUT"
        exit 2
    }
    lassign $argv run extra out
    set work [file join build datasheet]
    file mkdir $work $out
    set commit [exec git rev-parse --short HEAD]
    plots::square_law $run $out $work
    plots::frontend $run $out $work
    plots::margin $run $out $work
    plots::noise $run $extra $out $work
    plots::power $extra $out $work
    plots::layout build/layout/rx_core.gds doc/rx_core_layout.png $out
    foreach png {square_law frontend margin noise power layout} {
        plots::stamp $out/$png.png "made by scripts/datasheet_plots.tcl at $commit from $run and $extra"
    }
}
