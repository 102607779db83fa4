# ==========================================================================
# layout_picture.tcl : GDS of crux_front for the picture
# ==========================================================================

set folder [lindex $argv end]
addpath $folder
load crux_front
select top cell
gds write $folder/crux_front.gds
quit -noprompt
