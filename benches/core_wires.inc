* amplifier benches: estimated wiring of the core, for its schematic
cwire_in in vss 2f
cwire_out out vss 3f
