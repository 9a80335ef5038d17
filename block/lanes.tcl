# jl_lanes lane table

# Lane, row and repeater pitches in 0.48 um sites, from one cell's origin to
# the next, the last pitch holding for the rest of the lane. A lane's input
# pins lie from 6 um below to 10 um above its row and must clear the other
# lanes' pins, so lane 4 sits below lane 0. Lanes 5 and 6 feed jl_rep_low_1
# from jl_rep_full_1, whose inputs lie 199.20 um before those of
# jl_rep_low_1 at a pitch of 213. Their low-swing segments are 1002.24 um and
# 500.64 um from pin to pin, and their last pairs end at output pins that the
# shielded routes place on Metal5.
set jl_lanes {
  0 5 {211}
  1 12 {278}
  2 19 {347}
  3 26 {416}
  4 0 {416}
  5 31 {213 2090}
  6 36 {213 1045}
}

# First repeater's site
set jl_first_site 42
