# Flow: the core moved off the row grid

The first floorplan placed the core's lower edge at 20.16 µm. That is a multiple of the track pitch but not of the 3.78 µm row height, so the floorplan moved the edge up to 22.68 µm (IFP-0028, a warning only) and made 47 rows where 48 had been planned. The core corners are now given on both grids (multiples of 0.48 µm in x and 3.78 µm in y), and the floorplan takes them as written.
