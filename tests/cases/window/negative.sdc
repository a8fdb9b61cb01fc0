current_design ks_ctrl
set code_deadline [expr {120.0 - 557.1}]
