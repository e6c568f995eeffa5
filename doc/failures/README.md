# Design failure notes

Each note gives a failure met while designing, its cause and its fix. Every figure in them comes from a schematic simulation (transistors with estimated wire loads, no extracted layout), run with `signoff sim signoff/calboost.toml BENCH --corner CORNER` for the bench and corner that the note names. The detector's corner crossings were run by hand with the same deck.
