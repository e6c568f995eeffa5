# Design failure notes

Each note gives a failure met while designing, its cause and its fix. Unless a note says otherwise, its figures come from a schematic simulation (transistors with estimated wire loads, no extracted layout), run with `signoff sim signoff/calboost.toml BENCH --corner CORNER` for the bench and corner that the note names. The detector's corner crossings were run by hand with the same deck. The notes on the gate reset, the booster start, the booster's idle inverter and the substrate loss used the wake deck run directly in ngspice at the named corner with every node saved, on the schematic core, so that the switch gates, pump nodes and each substrate pnp could be read. Their drive figure is the one that the wake bench now prints. Their stress figures come from `python/stress.py bench/stress.sp` with the bench's own fine windows, run by hand on the schematic core with the corner's models. Figures that those notes give for the extracted core come from the CI run.
