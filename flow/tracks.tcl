# Routing tracks on the cells' grid
# The platform's own tracks miss the cell grid, so Metal1 to Metal5 share the site width in x
# and a ninth of the row height in y. The top metals keep their LEF pitch.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1
make_tracks TopMetal2
