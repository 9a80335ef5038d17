#!/bin/sh
# Copy of the ihp-sg13g2 platform for jl_lanes
set -eu
if [ $# -ne 1 ]; then
    echo "usage: block/platform.sh DEST" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"
src="$FLOW_HOME/platforms/ihp-sg13g2"
if [ ! -f "$src/config.mk" ]; then
    echo "block/platform.sh: no ihp-sg13g2 platform in $src" >&2
    exit 1
fi
rm -rf "$1"
mkdir -p "$(dirname "$1")"
cp -r "$src" "$1"
