# grtap_dh: double-height tap, ptap at both VSS rails and ntap under VDD.

set width 0.96

gr::begin grtap_dh
gr::frame $width
gr::rail_pins $width
gr::finish grtap_dh $width $gds_dir $lef_dir
