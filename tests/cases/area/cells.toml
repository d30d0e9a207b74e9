[library]
cells = ["drawn", "est"]
