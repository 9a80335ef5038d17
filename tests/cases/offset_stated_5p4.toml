# A link bench that states 5.4 mV at every front end, where the locked low_offset allows 6 mV
[[bench]]
name = "link"
command = "build/venv/bin/python -m jibeline.bench.link bench --links 2@85=low,low_offset --offset-mv 5.4"
