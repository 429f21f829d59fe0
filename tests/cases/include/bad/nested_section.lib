.lib a
.include sectioned.spice
.endl a
