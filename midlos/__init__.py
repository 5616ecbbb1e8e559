"""Design scripts of the midlos slicer: gm/ID tables, offset search, plots."""
