# a limits file with a corner table left open
kind = "analog"
kit = "ihp-sg13g2"

[[corner]
name = "tt"
