* No cells: the stand-in slicer holds every net that the trim bench probes.
