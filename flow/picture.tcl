# Layout picture for the datasheet, from the last run in build/flow
set root [file normalize [file join [file dirname [info script]] ..]]
read_db $root/build/flow/results/ihp-sg13g2/tac/base/6_final.odb

gui::show "
  gui::fit
  gui::set_display_controls {*} visible false
  gui::set_display_controls {Layers/*} visible true
  gui::set_display_controls {Nets/*} visible true
  gui::set_display_controls {Instances/*} visible true
  gui::set_display_controls {Shape Types/*} visible true
  gui::set_display_controls {Misc/Detailed view} visible true
  save_image -width 640 $root/doc/tac_layout.png
  exit
" false
