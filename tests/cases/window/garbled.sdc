current_design ks_ctrl
set code_deadline [expr {557.1 - }]
