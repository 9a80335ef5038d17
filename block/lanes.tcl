# jl_lanes lane table

# Lane, row and repeater pitch in 0.48 um sites, from one cell's origin to
# the next. A lane's pins lie from 6 um below to 10 um above its row and must
# clear the other lanes' pins, so lane 4 sits below lane 0 and lane 5 in row
# 31, the top row. Lane 5's pitch puts the inputs of jl_rep_low_1, near the
# middle of that cell, 199.68 um after those of jl_rep_full_1.
set jl_lanes {
  0 5 211
  1 12 278
  2 19 347
  3 26 416
  4 0 416
  5 31 213
}

# First repeater's site
set jl_first_site 42
