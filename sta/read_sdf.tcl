# OpenSTA read of one case's SDF over its SPEF, against the kit Liberty and its netlist

read_liberty $env(XTALK_LIBERTY)
read_verilog $env(XTALK_VERILOG)
link_design $env(XTALK_TOP)
read_spef $env(XTALK_SPEF)
read_sdf $env(XTALK_SDF)

# The listing stops at -max_lines without a word, so the count of listed arcs
# is printed beside the summary's count for the reader to compare.
sta::redirect_string_begin
report_annotated_delay -cell -net -report_annotated -max_lines 1000000
set listing [sta::redirect_string_end]
puts $listing

# annotated arcs and their min and max delays
set_cmd_units -time ps
set in_listing 0
set listed 0
set summary -1
foreach line [split $listing "\n"] {
    if {[regexp {^\s+(\d+)\s+(\d+)\s+(\d+)\s*$} $line -> total annotated unannotated]} {
        set summary $annotated
        continue
    }
    if {$line eq "Annotated Arcs"} {
        set in_listing 1
        continue
    }
    if {!$in_listing || [string trim $line] eq ""} {
        continue
    }
    if {![regexp {^ (delay|internal net|primary input net|primary output net)\s+(\S+) -> (\S+)\s*$} \
              $line -> type from to]} {
        puts "annotated_arc unparsed $line"
        continue
    }
    set kind [expr {$type eq "delay" ? "delay" : "net"}]
    puts "annotated_arc $kind $from $to"
    incr listed
    foreach edge [get_timing_edges -from $from -to $to] {
        foreach name {delay_min_rise delay_max_rise delay_min_fall delay_max_fall} {
            puts "annotated_value $from $to $name [get_property $edge $name]"
        }
    }
}
puts "annotated_arcs listed $listed summary $summary"
