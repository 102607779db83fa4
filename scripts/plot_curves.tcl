# ==========================================================================
# plot_curves.tcl : datasheet curves from bench run folders
# ==========================================================================
#
# tclsh scripts/plot_curves.tcl KIND RUN_FOLDER PNG
#   KIND is step (typ.dat), wake (wake.dat) or loop (loop_diff.dat).

proc fail {message} {
    puts stderr "plot_curves: $message"
    exit 1
}

proc data_file {run name} {
    set path [file join $run $name]
    if {![file readable $path] || [file size $path] == 0} {
        fail "no data in $path"
    }
    return $path
}

proc gnuplot {script} {
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is not installed"
    }
    if {[catch {exec gnuplot << $script} message]} {
        fail "gnuplot: $message"
    }
}

if {[llength $argv] != 3} {
    fail "usage: plot_curves.tcl step|wake|loop RUN_FOLDER PNG"
}
lassign $argv kind run png

# --------------------------------------------------------------------------
# Common page
# --------------------------------------------------------------------------

set header [string map [list @PNG@ $png] {
set terminal pngcairo size 640,400 font "DejaVu Sans,10"
set output "@PNG@"
set grid
set key top left box opaque
}]

switch -- $kind {
    step {
        set data [data_file $run typ.dat]
        gnuplot [string cat $header [string map [list @DATA@ $data] {
set xlabel "time (us)"
set ylabel "VOUTP - VOUTN (V)"
set y2label "READY (V)"
set y2tics
set xrange [80:166]
set yrange [-0.1:0.5]
set y2range [-0.2:2.2]
plot "@DATA@" every ::1 using ($1*1e6):2 with lines lw 2 title "output", \
     "@DATA@" every ::1 using ($1*1e6):3 axes x1y2 with lines dt 2 title "READY"
}]]
    }
    wake {
        set data [data_file $run wake.dat]
        gnuplot [string cat $header [string map [list @DATA@ $data] {
set xlabel "time (us)"
set ylabel "VOUTP - VOUTN (V)"
set y2label "READY, rst\\_bias (V)"
set y2tics
set xrange [0:135]
set yrange [-0.2:0.8]
set y2range [-0.2:2.2]
plot "@DATA@" every ::1 using ($1*1e6):2 with lines lw 2 title "output", \
     "@DATA@" every ::1 using ($1*1e6):4 axes x1y2 with lines dt 2 title "READY", \
     "@DATA@" every ::1 using ($1*1e6):7 axes x1y2 with lines dt 3 title "rst\\_bias"
}]]
    }
    loop {
        set data [data_file $run loop_diff.dat]
        gnuplot [string cat $header [string map [list @DATA@ $data] {
set logscale x
set format x "10^{%L}"
set xlabel "frequency (Hz)"
set ylabel "|T| (dB)"
set y2label "phase of T (deg)"
set y2tics
set yrange [-60:120]
set y2range [-270:0]
plot "@DATA@" every ::1 using 1:(10*log10($2**2 + $3**2)) with lines lw 2 title "gain", \
     "@DATA@" every ::1 using 1:(atan2($3, $2)*180/pi - ($3 > 0 ? 360 : 0)) axes x1y2 with lines dt 2 title "phase"
}]]
    }
    default {
        fail "unknown kind $kind"
    }
}

if {![file exists $png] || [file size $png] == 0} {
    fail "gnuplot wrote no $png"
}
