# Two benches named link, so the stated offset is not one bench's
[[bench]]
name = "link"
command = "build/venv/bin/python -m jibeline.bench.link bench --links 2@85=low_offset --offset-mv 6"

[[bench]]
name = "link"
command = "build/venv/bin/python -m jibeline.bench.link bench --links 2@125=low_offset --offset-mv 6"
