# jl_lanes lane table

# Lane, row and repeater pitch in 0.48 um sites. Lane 4 sits below lane 0,
# because row 0 is the only free row whose pin region clears the other lanes'.
set jl_lanes {
  0 5 211
  1 12 278
  2 19 347
  3 26 416
  4 0 416
}

# First repeater's site
set jl_first_site 42
