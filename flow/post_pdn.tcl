# Supply the kept delay cells

# global_connect skips do-not-touch instances, so the window cells are released while their
# supply pins are joined and kept again afterwards.
set window_cells [get_cells {lock_detect.up_window.* lock_detect.dn_window.*}]
unset_dont_touch $window_cells
global_connect
set_dont_touch $window_cells
