#!/bin/sh
# Write the LEF of one row cell: write_lef.sh CELL GDS OUTPUT CLASS.
set -eu
if [ $# -ne 4 ]; then
    echo "usage: $0 CELL GDS OUTPUT CLASS" >&2
    exit 2
fi
export LEF_CELL="$1" LEF_GDS="$2" LEF_OUTPUT="$3" LEF_CLASS="$4"
# Give Magic no terminal: after a script error it would wait at its prompt.
# Its chatter goes to a log beside the LEF; errors still reach stderr.
mkdir -p "$(dirname "$3")"
exec magic -dnull -noconsole -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" \
    "$(dirname "$0")/write_lef.tcl" </dev/null >"${3%.lef}.magic.log"
