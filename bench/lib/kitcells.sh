#!/usr/bin/env bash
# Copies the named ASAP7 cells, with their parasitic subcircuits, into a netlist that ngspice runs directly.
set -euo pipefail
library=$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp
[ -f "$library" ] || { echo "kitcells: no cell netlist at $library" >&2; exit 1; }
[ $# -gt 0 ] || { echo "usage: kitcells.sh CELL..." >&2; exit 1; }

# OSDI devices need names that start with N, and the models take no W
awk -v wanted="$*" '
BEGIN { n = split(wanted, list, " "); for (i = 1; i <= n; i++) keep[list[i]] = 1 }
/^\.subckt / {
    name = $2; inside = (name in keep); sub(/%.*/, "", name); sub(/^PM_/, "", name)
    if (name in keep) inside = 1
    if (inside) found[$2] = 1
}
inside {
    line = $0
    if (line ~ /^M/) { line = "N" line; gsub(/ W=[^ ]+/, "", line) }
    print line
}
/^\.ends/ { inside = 0 }
END { for (name in keep) if (!(name in found)) { print "kitcells: no cell " name > "/dev/stderr"; exit 1 } }
' "$library"
