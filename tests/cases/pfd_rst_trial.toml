# Trial of the PFD's Liberty form: signoff run tests/cases/pfd_rst_trial.toml --only liberty
kind = "models"
kit = "ihp-sg13g2"

[library]
cells = ["vultar_pfd_1"]
schematic = "cells/vultar_pfd_1/vultar_pfd_1.spice"

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25
lib = ["tests/cases/pfd_rst_trial.lib"]
