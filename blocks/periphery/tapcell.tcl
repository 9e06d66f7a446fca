# Tap cells of our own (the kit has none): cut rows around blockages, then one om_tap
# every OM_TAP_DISTANCE um in each row.
cut_rows
tapcell -distance $::env(OM_TAP_DISTANCE) -tapcell_master $::env(OM_TAP_CELL)
