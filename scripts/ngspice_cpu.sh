#!/bin/sh
# Prints the CPU time of the ngspice process that runs this through its shell
# command, in a form that no figure reader takes, because ngspice's own rusage
# gives only elapsed time.
pid=$$
while [ "$pid" -gt 1 ]; do
    stat=$(cat "/proc/$pid/stat" 2> /dev/null) || break
    name=${stat#*(}
    name=${name%%)*}
    set -- ${stat##*) }
    if [ "$name" = ngspice ]; then
        echo "${12} ${13} $(getconf CLK_TCK)" | awk '{ printf "ngspice cpu: %.2f s\n", ($1 + $2) / $3 }'
        exit 0
    fi
    pid=$2
done
echo "ngspice cpu: not found" >&2
exit 1
