drc off
# Read the flat GDS, as sign-off does: a via over a MIM contact in another cell shows errors here
# that a check of the cells as drawn in Magic misses.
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
