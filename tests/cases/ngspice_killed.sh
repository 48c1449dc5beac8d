#!/bin/sh
# ngspice_killed: stand-in for ngspice that kills itself with SIGABRT while the count in $KILLS_FILE is above 0
# Each call takes one from the count; once it is spent, the call runs ngspice with the same arguments.
count=$(cat "$KILLS_FILE")
if [ "$count" -gt 0 ]; then
    echo $((count - 1)) > "$KILLS_FILE"
    kill -ABRT $$
fi
exec ngspice "$@"
