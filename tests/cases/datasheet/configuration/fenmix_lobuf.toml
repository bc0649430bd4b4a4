# hand-made stand-in for the LO buffer's own configuration, which the datasheet reads for its rows only
include = "signoff/fenmix_lobuf.limits.toml"

[library]
cells = ["fenmix_lobuf"]
schematic = "build/netlist/{cell}.spice"
