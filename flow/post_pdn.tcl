# pclk_root is set dont_touch after synthesis, and the grid's global connect skips such an instance
# (ODB-0383), so it is connected here, after the grid, and set dont_touch again
set root [get_cells pclk_root*]
if {[llength $root] != 1} {
  error "expected one pclk_root buffer, found [llength $root]"
}
unset_dont_touch $root
global_connect
set_dont_touch $root
