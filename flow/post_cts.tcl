# the flow has unset SDC_FILE by now, so the constraints are found beside this file
set ::clock_tree_built 1
source [file join [file dirname [info script]] constraint.sdc]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
