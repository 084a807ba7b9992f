# Picture of the routed vouchop_cal without metal fill and fill cells
# QT_QPA_PLATFORM=offscreen openroad -no_init -exit flow/plot.tcl (from the project's root, after make flow)

set root [file normalize [file dirname [info script]]/..]
set odb $root/build/flow/orfs/results/ihp-sg13g2/vouchop_cal/base/6_final.odb
set picture $root/flow/vouchop_cal.png

if { ![file exists $odb] } {
  error "plot: no $odb, run make flow first"
}
read_db $odb

gui::show "
  gui::fit
  gui::set_display_controls * visible false
  foreach group {Layers/* Nets/* Instances/* {Shape Types/*} {Misc/Detailed view} {Misc/Scale bar}} {
    gui::set_display_controls \$group visible true
  }
  foreach group {{Shape Types/Fills} {Instances/Physical/Fill cell}} {
    gui::set_display_controls \$group visible false
  }
  save_image -resolution 0.25 $picture
" false

if { ![file exists $picture] } {
  error "plot: $picture was not written"
}
