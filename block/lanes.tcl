# jl_lanes lane table

# Lane, row and repeater pitch in 0.48 um sites
set jl_lanes {
  0 5 211
  1 12 278
  2 19 347
  3 26 416
}

# First repeater's site
set jl_first_site 42
