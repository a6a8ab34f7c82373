# the kit's full Magic rules on the flow's GDS, read flat because Magic leaves the
# errors inside a subcell out of its parent's count
# env: FLOW_GDS

gds read $::env(FLOW_GDS)
load kg_ctrl
puts "figure magic_children [llength [cellname list children kg_ctrl]]"
flatten kg_ctrl_flat
load kg_ctrl_flat
select top cell

drc euclidean on
drc style drc(full)
drc check
drc catchup
foreach {rule boxes} [drc listall why] {
    puts "rule [llength $boxes] $rule"
}
puts "figure magic_drc [drc list count total]"
quit -noprompt
