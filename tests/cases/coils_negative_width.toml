[substrate]
resistivity_ohm_cm = 50.0

# GATE COIL
[[coil]]
name = "lg"
turns = 6
width = -14.0  # um
spacing = 2.0
outer = 292.0  # outside edge to outside edge
metal = "TopMetal2"
underpass = "TopMetal1"
x = -400.0  # centre, from the core origin
y = 0.0
orientation = 270  # degrees counter-clockwise, leads at the lower left at 0

# SOURCE DEGENERATION COIL
[[coil]]
name = "ls"
turns = 1
width = 32.0
spacing = 3.0
outer = 230.0
metal = "TopMetal2"
x = -400.0
y = -330.0
orientation = 0

# LOAD COIL
[[coil]]
name = "ld"
turns = 3
width = 32.0
spacing = 2.5
outer = 330.0
metal = "TopMetal2"
underpass = "TopMetal1"
x = 400.0
y = 0.0
orientation = 90
