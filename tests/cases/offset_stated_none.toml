# A link bench with the offset link and no stated offset
[[bench]]
name = "link"
command = "build/venv/bin/python -m jibeline.bench.link bench --links 2@85=low,low_offset"
