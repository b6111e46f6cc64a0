# sign-off of one cell's abstract, run in a copy of the project by tests/test_lclayout_run.py
include = "signoff/surhlatch.limits.toml"

[library]
cells = ["rh_buf_x4"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}/{cell}.cdl"
lef = ["build/lef/{cell}.lef", "tech/surhlatch_site.lef"]
verilog = "verilog/{cell}.v"
