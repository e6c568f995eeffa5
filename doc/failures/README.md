# Design failure notes

Each note gives a failure met while designing, its cause and its fix. Unless a note says otherwise, its figures come from a schematic simulation (transistors with estimated wire loads, no extracted layout), run with `signoff sim signoff/calboost.toml BENCH --corner CORNER` for the bench and corner that the note names. The detector's corner crossings were run by hand with the same deck. The notes on the gate reset, the booster start and the substrate loss used the wake deck run directly in ngspice at the named corner with every node saved, so that the switch gates, pump nodes and each substrate pnp could be read; the drive figure there is the one that the wake bench now prints.
