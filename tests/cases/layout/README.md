# Layout cases

count_cuts.py counts the cuts of one layer that lie inside each of a list of boxes of a GDS file.
The test layout-cuts-magic paints via2 rectangles in a probe cell with Magic and the kit's tech file, and holds the writer's cut rule against the counts that Magic wrote.
