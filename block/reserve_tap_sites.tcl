# Two sites (grtap_dh's width) stay free on each side of the ring while the rows are legalised,
# so that the taps can take them afterwards.
set_placement_padding -instances [get_cells ring] -left 2 -right 2
