# Routing tracks for column_seq (ORFS MAKE_TRACKS). The platform's own file puts Metal1 on a
# 0.48 um pitch in y and Metal2/Metal4 on 0.42 um in x, off the cells' grid (sites 0.48 um wide,
# rows 3.78 um = 9 x 0.42 um): here every layer Metal1..Metal5 takes 0.48 um in x and 0.42 um in
# y (`signoff help closing`, ihp-sg13g2). TopMetal1/2 keep the platform's pitches.
make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
