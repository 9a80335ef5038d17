# Metal5 pair extraction
gds read $env(WIRE_GDS)
load $env(WIRE_CELL)
select top cell

# Select the extraction style
extract style $env(WIRE_STYLE)

# Extract capacitance, coupling and resistance
# Magic 8.3.629 runs its resistance network extraction inside "extract all" when
# resistance is on, and writes the .res.ext beside the .ext. "do unique" keeps
# the two VSS shields apart by name, so each coupling can be read on its own.
extract do capacitance
extract do coupling
extract do resistance
extract do unique
extract all

puts "WIRE EXTRACTED"
quit -noprompt
