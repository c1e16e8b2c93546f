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

# Z comes from a stacked three-state inverter, about half as strong as the kit's inv_1. Its loads
# stop at 0.108 pF, where Z's slowest slew is within the grid's input slews, and its runs settle
# for 80 ns per pF. Liberty's state 0 has a high and b low, which reads as Z = 0.
cell grpuf_sram_x1 {
    input RE
    output Z -function "IQ" -three_state "!RE" -max_capacitance 0.108
    state IQ {a 1 b 0}
    loads [merged {0.001 0.0234 0.039 0.0648 0.108} $::added_loads]
    settle 80
}

# RESET high holds a, b and tail at VDD and Q low, and when RESET falls Q takes the pair's
# decision, which no table can give. Liberty's state 0 is signoff's start (a low, b high), which
# reads as Q = 1, and RESET presets the state, so RESET to Q is a clear arc. The trim bits only
# shift the balance. They are held low, where every trim unit loads a and Q falls slowest. Q
# comes from an inverter with a 0.31 um NMOS, and its loads stop at 0.108 pF as the PUF bit's do.
#
# RESET comes only from the block's release sequencer, a kit flop, so its slews stop at
# 0.3294 ns, the first of the grid above a max_transition of 0.27 ns. The kit's Liberty gives
# sg13g2_dfrbp_1 a slowest output slew of 0.265 ns (Q_N rising) at slow_1p08V_125C into 0.039 pF,
# which is RESET's 10.5 fF at its largest corner, a flop's D of 2.5 fF, and 150 um of routed wire
# at the platform's 0.173 fF/um. The block's timing holds RESET to the limit at every corner.
cell grrng_mlatch_x1 {
    input RESET -max_transition 0.27
    foreach bit {0 1 2 3 4 5 6 7 8 9} {
        input TRIM\[$bit\] -static 0
    }
    output Q -function "!IQ" -max_capacitance 0.108
    state IQ {a 0 b 1} -preset RESET
    loads [merged {0.001 0.0234 0.039 0.0648 0.108} $::added_loads]
}
