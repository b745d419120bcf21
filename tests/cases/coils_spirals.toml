[substrate]
resistivity_ohm_cm = 50.0

# SEVEN TURNS
[[coil]]
name = "lg"
turns = 7
width = 10.0
spacing = 2.0
outer = 240.0
metal = "TopMetal2"
underpass = "TopMetal1"
x = -500.0
y = 0.0
orientation = 0

# TWO TURNS
[[coil]]
name = "ls"
turns = 2
width = 20.0
spacing = 3.0
outer = 200.0
metal = "TopMetal2"
underpass = "TopMetal1"
x = 0.0
y = -400.0
orientation = 180

# FOUR TURNS, WIDE
[[coil]]
name = "ld"
turns = 4
width = 24.0
spacing = 2.5
outer = 360.0
metal = "TopMetal2"
underpass = "TopMetal1"
x = 400.0
y = 0.0
orientation = 90
