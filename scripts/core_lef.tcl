# Magic goes on after most errors and exits with 0, so every step that can fail is checked here.

# PIN TABLE
set pins {
    vdd      power
    vss      ground
    coilp    input
    coiln    input
    outp     output
    outn     output
    en_bias  input
    en_amp   input
    clamp_n  input
    trim0    input
    trim1    input
    trim2    input
    trim3    input
    trim4    input
    trim5    input
    trim6    input
}

# The excursion window's pins are required only once the layout draws them, and then all of them.
set window_pins {
    thr0     input
    thr1     input
    thr2     input
    thr3     input
    en_win   input
    flag_clr input
    flag_hi  output
    flag_lo  output
}

# class, use and the LEF's own words for them
set kinds {
    power  {inout power  INOUT POWER}
    ground {inout ground INOUT GROUND}
    input  {input signal INPUT SIGNAL}
    output {output signal OUTPUT SIGNAL}
}

if {[catch {
    gds readonly true
    gds read $env(CORE_GDS)
    if {[cellname list exists didt_core] eq 0} { error "didt_core is not in $env(CORE_GDS)" }
    load didt_core
    select top cell

    # LABELS
    # The labels are read as text, so they are made ports here.
    port makeall
    set labels {}
    set index [port first]
    while {$index >= 0} {
        lappend labels [port $index name]
        set index [port $index next]
    }

    set drawn_window {}
    foreach {name kind} $window_pins {
        if {$name in $labels} { lappend drawn_window $name }
    }
    if {[llength $drawn_window] > 0} {
        if {[llength $drawn_window] != [llength $window_pins] / 2} {
            error "only some of the window's pins are drawn: [join $drawn_window { }]"
        }
        set pins [concat $pins $window_pins]
    }

    set named [dict keys $pins]
    foreach name $labels {
        if {$name ni $named} { error "label $name in the layout is not in the pin table" }
    }
    foreach name $named {
        if {$name ni $labels} { error "pin $name of the table is not drawn" }
    }

    # PORTS
    dict for {name kind} $pins {
        lassign [dict get $kinds $kind] class use
        port $name class $class
        port $name use $use
    }

    # ABSTRACT
    # Only the labelled shapes are pins, and all other metal is obstruction.
    lef write $env(CORE_LEF) -pinonly
    set abstract [open $env(CORE_LEF)]
    set text [read $abstract]
    close $abstract
    dict for {name kind} $pins {
        lassign [dict get $kinds $kind] class use direction usage
        set start [string first "PIN $name\n" $text]
        set end [string first "END $name\n" $text $start]
        if {$start < 0 || $end < 0} { error "no pin $name in $env(CORE_LEF)" }
        set block [string range $text $start $end]
        if {![regexp "DIRECTION $direction ;" $block]} { error "pin $name has no DIRECTION $direction in the LEF" }
        if {![regexp "USE $usage ;" $block]} { error "pin $name has no USE $usage in the LEF" }
    }
} problem]} { puts stderr "error: $problem"; exit 1 }
quit -noprompt
