# The library's cells as the characteriser measures them.
library grlib -netlist build/extracted/%s.spice -corners signoff/grlib.limits.toml \
    -lef lef/%s.lef

cell grtap_dh

# Y toggles while EN is high, so it has no function and no arc. Its limit is the load of the
# ro bench's swing rows, and the half period comes from the same bench at each corner.
cell grrng_ro_x1 {
    input EN
    output Y -max_capacitance [bench_load benches/grrng_ro.sp Y]
    running {EN 1}
    bench_attribute ro_half_period_ns benches/grrng_ro.sp ro_freq_ghz {0.5 / $value}
}
