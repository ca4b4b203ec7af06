# Magic goes on after most errors and exits with 0, so every step that can fail is checked here.
if {[catch {
    gds readonly true
    gds read $env(CORE_GDS)
    if {[cellname list exists didt_core] eq 0} { error "didt_core is not in $env(CORE_GDS)" }
    load didt_core
    select top cell

    # PORTS
    # The labels are read as text, so they are made ports here.
    port makeall
    foreach name {vdd} { port $name use power ; port $name class inout }
    foreach name {vss} { port $name use ground ; port $name class inout }
    foreach name {coilp coiln en_bias en_amp clamp_n} { port $name use signal ; port $name class input }
    foreach name {outp outn} { port $name use signal ; port $name class output }

    # ABSTRACT
    # Only the labelled shapes are pins, and all other metal is obstruction.
    lef write $env(CORE_LEF) -pinonly
    set abstract [open $env(CORE_LEF)]
    set text [read $abstract]
    close $abstract
    foreach name {vdd vss coilp coiln outp outn en_bias en_amp clamp_n} {
        if {![regexp "PIN $name\n" $text]} { error "no pin $name in $env(CORE_LEF)" }
    }
} problem]} { puts stderr "error: $problem"; exit 1 }
quit -noprompt
