# XTALK_CASE names the kit cell, read from CASE.mag in the current folder

if {![info exists env(XTALK_CASE)]} {
    puts stderr "magic_cell_extract.tcl: XTALK_CASE is not set"
    exit 1
}
set cell $env(XTALK_CASE)

# Magic opens a new empty cell when the file is missing, so check first.
if {![file exists $cell.mag]} {
    puts stderr "magic_cell_extract.tcl: [pwd]/$cell.mag not found"
    exit 1
}

# capacitance only, with the settings signoff uses for parasitics = "c"
crashbackups stop
drc off
load $cell
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o $cell.spice
quit -noprompt
