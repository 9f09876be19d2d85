# Magic's full rules on the flat GDS, as sign-off runs them. Read back from GDS, a via over a MIM
# contact in another cell shows errors that a check of the cells as drawn in Magic misses.
drc off
gds read $::env(GDS_FLAT)
load dly_line_flat
select top cell
drc euclidean on
drc style drc(full)
box grow c 10um
drc check
drc catchup
puts "DRC_COUNT [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "DRC_RULE [llength $boxes] $why [lrange $boxes 0 3]"
}
quit -noprompt
