# A link bench whose stated offset is not a number
[[bench]]
name = "link"
command = "build/venv/bin/python -m jibeline.bench.link bench --links 2@85=low,low_offset --offset-mv six"
